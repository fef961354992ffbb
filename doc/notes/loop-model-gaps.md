# Loop model read the step 30% short

The first loop model of the diode-loaded circuit was 5 to 9 degrees optimistic at 1 and 5 mA and gave 20 to 30% too little undershoot against the transistors. Three things were missing:

- The long stage 1 pair (L = 8 um) has a right-half-plane zero near 11 MHz through its drain-gate capacitance, and the stage 1 mirror a pole near 2.2 MHz.
- gds was interpolated linearly in VDS, which read it two to three times high near saturation and halved the stage 1 gain.
- The 1 to 2 um wide devices of the cell needed their own sweeps, because narrow-width effects move them off the wide-device tables.

Fix: the model is now a nodal network closed through the divider, with these terms, and is swept on the cell's own geometries. It lies within 1.5 degrees of the transistor margins and within 8% of the transistor load step at every corner (`make candidate-check` against `signoff sim signoff/ldo.toml stability loadstep`).

Since the replica's drain went to XMrc (note on the replica at low supply), the loop model no longer describes the cell: it knows only a diode replica at gate. `make candidate` and `make candidate-check` now stop with that reason, and `make` still sweeps the cell's own device tables. The figures above are of the first circuit.
