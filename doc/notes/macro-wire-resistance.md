# Wire resistance on the macro and in the regulator's rows

We first extracted the macro whole with wire resistance ("rc"), as the straps between the pass array, the capacitor array and the pins are what its rows are for. Magic split the nets into 37,617 resistors, 30,141 of them on vss, where every tap of the core's rows and the capacitor array's bottom-plate sheet meet. One load step at ff_res_high, 1.62 V, 85 C converged its operating point in about five minutes and then had not finished its 12 us transient after 30 minutes (`signoff sim signoff/ldo_macro.toml loadstep`), so the twenty runs of the undershoot row could not fit in CI.

The regulator's own configuration at first kept the pass array's wire resistance. Each dropout sweep then took 9 to 14 minutes (300 points), and the rows of that configuration took 62 minutes on five cores.

## Fix

- The macro is extracted for capacitance only. Its rows then see the wiring capacitance of every strap and the coupling between the blocks, but not their resistance. One load step takes under a minute.
- The leaves in the regulator's configuration are extracted for capacitance only too, and the dropout sweep steps 5 mV instead of 2 mV.
- Wire resistance is judged where it is small enough to simulate: ldo_pass at the dropout point (its straps are 0.1 Ohm and its diffusion contacts about 0.7 Ohm for each of source and drain) and ldo_cout's series resistance (0.03 Ohm). By hand, the top-level straps add little: the vin bus is the pass cell's own 3 um metal3 bar, the pass device's vout bar abuts the array's 12 um metal4 and metal5 bar, and the divider senses vout at the pin.

The undershoot at ff_res_high, 1.62 V, 85 C was 178.1 mV on the macro extracted for capacitance and 183.0 mV on the leaves with the pass array's wire resistance, against 200 mV.
