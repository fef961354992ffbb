# Loop model read the step 30% short

The first loop model of the diode-loaded circuit was 5 to 9 degrees optimistic at 1 and 5 mA and gave 20 to 30% too little undershoot against the transistors. Three things were missing:

- The long stage 1 pair (L = 8 um) has a right-half-plane zero near 11 MHz through its drain-gate capacitance, and the stage 1 mirror a pole near 2.2 MHz.
- gds was interpolated linearly in VDS, which read it two to three times high near saturation and halved the stage 1 gain.
- The 1 to 2 um wide devices of the cell needed their own sweeps, because narrow-width effects move them off the wide-device tables.

Fix: the model is now a nodal network closed through the divider, with these terms, and is swept on the cell's own geometries. It lies within 1.5 degrees of the transistor margins and within 8% of the transistor load step at every corner (`make candidate-check` against `signoff sim signoff/ldo.toml stability loadstep`).

## Cascoded replica and the n1 window

Since the replica's drain went to XMrc and the n1 floor was added, the model no longer described the cell. It knew only a diode replica at gate, took the bias unit current from fixed numbers of an older bias (0.845 and 1.185 uA at ss_cold and ff_hot, where the amplifier run now gives 0.702 and 1.376 uA), had no wiring capacitance and let n1 run from rail to rail in the step. With its refusal bypassed from a scratch script (tools/candidate.py of 6b0b9eb, 2026-12-23), it read the margins at 1 and 5 mA 34 to 70 degrees under the benches', because the replica's drain node had nothing to close it, and found no operating point at ss_cold and 5 mA.

The model now covers these as follows:

- The replica and XMrc are swept as drawn over the gate voltage at each corner's own supply, XMrc with its body at vin. The network stamps both devices at the sweep's operating point with rep between them, and the behavioural step takes the chain's current from the same sweep. The sweep covers both regions of XMrc, so the model needs no rule for where it switches.
- A DC run of ldo_bias and ldo_erramp at each corner gives the tail currents at fb = vref and, with fb swept 150 mV either side of vref, the extremes of n1. The step holds n1 between them. With no ceiling drawn yet, the top is stage 1's own limit (floor and top at 0.340 and 1.296 V at tt, 0.416 and 1.475 V at ss_cold, 0.280 and 1.134 V at ff_hot).
- The wiring capacitance comes from the extracted ldo_core, renamed to the amplifier's nodes. Against the same model without it, the wiring took 3 to 7 degrees off the margins, most of it through the capacitance on n2 and gate.
- In the step, XM2 and XM3 carry the current of their drain voltage, because n2 falls far below its working level after a release, and the fold's output devices lose current as they leave saturation. The edges are 5 us apart, as in the loadstep bench.
- Devices that the model does not bias, such as the floor or a ceiling, load their nodes as off devices.

The model now lies within 1.4 degrees of the benches at every point and within 7.8% of the load step (`make candidate-check`, recorded in the runs named by the design review). Sizes are read from the cells at each run, and the cell tables are swept again whenever ldo_erramp or ldo_bias changes.

## Wiring of the tap switches

With the divider's tap switches drawn, `make candidate-check` first failed at 0.1 mA at tt, ss_cold and ff_hot: the model's margin was 3.9 to 4.5 degrees over the stability bench. The model took its wiring from the extracted ldo_core only, and the switches and their route put 61 fF more on fb at tt (15 fF to vss, 17 fF to vout and 29 fF to the divider's other nets). The model now adds the extracted divider's capacitance on fb, and the largest gap is 2.8 degrees (ff_hot, 0.1 mA). The switches' own junctions on fb are still left out.
