# gatefeed_ldo datasheet

gatefeed_ldo is a capacitor-less low-dropout regulator on SKY130 that supplies 1.2 V at up to 5 mA to one clock-gated core domain. It needs no off-chip capacitor. The output carries 300 pF of on-chip MIM (cap_mim_m3_1), and the regulator is built to hold its output within 200 mV when the domain ungates and its load steps from 0.1 to 5 mA in 100 ns.

The error amplifier has three stages and no compensation capacitor. A PMOS-input first stage gives the DC gain, and two common-source stages follow it. The feed-forward transconductor ff2 injects into the second stage's output, and ff3, folded through current mirrors, drives the pass-device gate directly. ff3 sets the crossover and the main path takes over below it. The gate is loaded by a resistor and a replica of the pass device, whose drain a cascode gated by the reference holds near the pass device's own VSD. The pass device is a 640 um pfet_01v8 array, and the feedback divider is res_high_po with a MIM bypass. Every figure is untrimmed.

A soft-start holds the amplifier's reference (vrs) at zero until the bias runs, then ramps it to the reference in 6 to 9.5 us, so VOUT rises along a ramp at power-up whatever the supply's own slope. A floor on the first stage's output bounds how far the main path winds down. An integrator clamp stops the first stage from raising its output while the last stage carries less than a share of its light-load current, so the last stage does not turn off after a load release. Below about 1.1 V of supply the bias can no longer run, and an undervoltage detector re-arms the soft-start. A dropout flag marks a brown-out below the regulation point.

## Block diagram and pins

```
            VIN ──────────────┬───────────────────────┬───────────┐
                              │                       │           │
   VREF 0.6 V ──┐     ┌───────┴──────┐   gate   ┌─────┴─────┐     │
                ├────►│ ldo_erramp   ├─────────►│ ldo_pass  │     │
   fb ──────────┘     │ st1→st2→st3  │          └─────┬─────┘     │
    ▲                 │ ff2→n2 ff3→gate            VOUT ├──► load  │
    │                 └──────▲───────┘                │           │
    │            pbias nbias │ vrs             ┌──────┴─────┐ ┌───┴──────┐
    │                 ┌──────┴───────┐         │ ldo_divider│ │ ldo_cout │
    │                 │ ldo_bias     │         └──────┬─────┘ │ 300 pF   │
    │                 │ ldo_softstart├─► dropout      │       └────┬─────┘
    │                 └──────────────┘                │            │
    └─────────────────────────────────────────────── fb           VSS
```

The IP is one macro, ldo, of 675.75 x 359 um (0.243 mm2), with its LEF (build/layout/ldo.lef, written by Magic). Every pin lies on the macro's edge, and all other metal of every layer from li1 to metal5 is an obstruction.

| Pin | Direction | LEF layer | Where (um, from the lower left) | Description |
|---|---|---|---|---|
| vin | supply | met3 | x 134.8 to 167.1, y 356 to 359 (top edge) | 1.62 to 1.98 V; the pass device's source bar, which also feeds the core |
| vss | ground | met3 | x 146.2 to 675.8, y 0 to 12 (bottom edge) | the capacitor array's bottom-plate bar and the core's ground |
| vref | input | met2 | x 19.8 to 20.2, y 0 to 6.2 (bottom edge) | 0.6 V reference from outside the IP; it draws no DC current and loads the reference with about 0.13 pF |
| vout | output | met4 | x 167.1 to 179.1, y 347 to 359 (top edge) | 1.2 V, 0.1 to 5 mA; the 300 pF capacitor is inside the IP, and the divider senses vout here |
| sel21 to sel24 | input | met2 | x 0, y 314.8 to 317.6, 0.8 um apart (left edge) | VIN-level tap selects through the IP's own inverters; tie low when unused |

vin and vout each carry 5 mA and should be strapped over the whole bar. By the kit's electromigration figures at 90 C (6.8 mA/um on metal3 and metal4) a 1 um strap would do, and the straps inside the macro are 3 um or more.

ldo_bias, ldo_softstart and ldo_erramp form ldo_core. ldo_core brings out the dropout flag on its port dropout, a VIN-level logic signal that is high once the n1 floor's clamp current has flowed for about 2 us (more than 40% of the stage 1 tail) and low again when it falls under a tenth of the tail. The macro keeps it internal in this release; the retention mode's controller will use it. It does not see every low VOUT: in a hold at 1.25 V and 5 mA at ss_cold VOUT is 9.6% low while the starved stage 1 tail leaves the clamp under the threshold, and the flag stays low. Every block is drawn (see Layout).

### Tap selects

The divider has 40 equal units, and fb is switched by transmission gates to a tap 20 to 24 units above vss. Exactly one select high picks its tap. Any other pattern, none or several, picks tap 20.

| sel24 to sel21 | Tap | VOUT |
|---|---|---|
| 0000 | 20 | 1.200 V |
| 0001 | 21 | 1.143 V |
| 0010 | 22 | 1.091 V |
| 0100 | 23 | 1.043 V |
| 1000 | 24 | 1.000 V |
| any other | 20 | 1.200 V |

The pass device cannot sink, so VOUT falls to a lower tap only through the divider (8 to 11 uA) and the load. A step of one unit at 200 uA settles within 5 us at every corner. At 0 and 10 uA at 85 C on fast devices it does not, and a step can leave VOUT up to 8% over the level it enters (note on notches at no load and at 10 uA). The retention mode, which uses the lower taps, is not part of this release.

### Light and no load

The rows are taken from 0.1 to 5 mA. Below 0.1 mA the loop's margin falls under 45 degrees at every corner, typical included (26 degrees at 10 uA, ff_res_high, 85 C, from the stability bench in the note on notches at no load and at 10 uA), and at no load the integrator clamp holds the last stage at its share, so VOUT rests up to 1.244 V (ff_res_high, 1.98 V, 85 C, schematic). A step from no load to 5 mA undershoots by up to 207.6 mV at ff_res_high, 1.62 V, 85 C.

## Operating range

| Quantity | Min | Max | Unit |
|---|---|---|---|
| VIN | 1.62 | 1.98 | V |
| Junction temperature | -40 | 85 | C |
| Load current | 0.1 | 5 | mA |
| Load step edge | 100 | | ns |

VREF is 0.6 V. The benches drive VIN through 0.1 Ohm and VREF through 10 kOhm, and the figures below hold for those sources. The loop-margin and PSRR rows, and the loop gains of the mismatch row, are taken with a resistor of 1.2 V over the load current, and every row with no capacitance on VOUT beyond the IP's own 300 pF. A current-sink load leaves less margin: at 5 mA at ss_res_low (1.62 V, -40 C) the margin falls under 45 degrees, and with current-sink loads the mismatch row fails at ss_cold. Capacitance in the load domain lowers the margin at light load: at 0.1 mA it falls under 45 degrees with 100 pF more on VOUT on fast devices at 85 C, and with 1 nF more at typical.

## Electrical characteristics

Min and max are the least and greatest values over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high-sheet poly), ff_hot (ff, 1.98 V, 85 C, low-sheet poly), ff_res_high (ff, 1.62 V, 85 C, high-sheet poly) and ss_res_low (ss, 1.62 V, -40 C, low-sheet poly), with each row's own sweep of supply (1.62 and 1.98 V) and temperature (-40 and 85 C). They come from the whole sign-off run of both configurations (`make signoff`) at commit f7e3b9f, before the pass array, divider and capacitor were drawn, and the table has not been run again since. In it, "extracted core" means ldo_core as its extracted layout with ldo_pass, ldo_divider and ldo_cout as schematics with estimated wire loads of 0.5 Ohm on the pass source, 0.1 Ohm on its drain, 1 Ohm and 2 pF to the capacitor array and 100 fF on the gate. The same rows on the drawn leaves and on the macro are in the README, from the whole CI run on a fresh clone of commit e9b552c. Typ is tt at 1.8 V and 27 C, from the typical runs of `make datasheet-table` at the same commit, and where a row holds several loads it is the worst of them. A row that the sign-off runs at tt alone takes its typical value from the sign-off run. The mismatch row and the rows of ldo_core alone that sweep temperature have no typical value.

"Extracted leaves" means the regulator with each of ldo_core, ldo_pass, ldo_divider and ldo_cout simulated as its own extracted layout (capacitance only), joined by the schematic ldo with no wiring between them. "Extracted macro" means the macro ldo extracted whole (capacitance only), with every strap between the blocks. The wire resistance of the pass array and of the capacitor array is judged on those cells alone (see Layout). The stretch row is printed and gates nothing. Four rows of the project's own miss and are pending: the release dip, the brown-out peak at ss_res_low, the settling after a dip to 1.0 V and the soft-start ramp (see Brown-out and power-up below, and signoff/pending).

| Figure | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Transistor undershoot beside the model's, one per corner | 102.6 | 131.2 | 180.2 | mV | extracted core, model bench |
| ldo_core area | | 34,421 | | um2 | layout |

The planted faults of the sign-off are caught in the CI run that closes this release. A dead start-up device fails the bias row (the bias alone on a 10 ms supply ramp), the ff2 tail written with 2 units for 12 takes the model's undershoot over its 200 mV row, and the soft-start's reference switch tied to vin takes the 1 us power-up peak over 1.26 V. In signoff/ldo_core.toml, the vrs-side half of the input pair wired to fb fails LVS, and in signoff/ldo_divider.toml, fb drawn at 19 units above vss fails the divider's ratio row.

## Brown-out and power-up

At power-up VOUT stays near zero until the bias runs, rises once while the amplifier's currents come up, falls back, and then follows the soft-start ramp to 1.2 V. The highest VOUT is 1.2001 V on a 10 us supply ramp (ff_hot, -40 C, 1.98 V) and 1.2445 V on a 1 us ramp (ff_hot, 85 C, 1.98 V) with a 1.2 kOhm load; a lighter load raises it. VOUT is within 3% 8.2 to 13.5 us after the supply passes 1.62 V. The ramp of vrs takes 6.0 to 9.5 us.

A dip of the supply to 1.25 V at 5 mA leaves the loop in dropout with VOUT near 1.18 V (tt). When the supply comes back in 1 us, VOUT peaks 52.1 to 192.3 mV over its value before the dip at every corner but ss_res_low, where it reaches 187.3 to 246.8 mV, and settles within 1.5 us. A dip to 1.0 V takes the supply below what the bias needs (its pfet_01v8 units want 1.15 to 1.26 V of VSG). The undervoltage detector, which trips at 1.04 to 1.2 V, discharges the soft-start, and VOUT comes back along a new ramp with at most 0.5 mV of overshoot. It is back within 1.164 to 1.236 V 8.2 to 13.6 us after the supply is back, and within 12 mV of its final value after 9.2 to 14.3 us.

After a 5 to 0.1 mA release VOUT overshoots and then dips under its final value once, by 1.6 to 32.6 mV at every corner at -40 and 85 C, before settling within the settling row's 2 us. Between those temperatures the dip is larger, 65.0 mV at tt, 1.8 V, 27 C, where the integrator clamp does not act and the dip is the main path's own lag (note on the release dip). VOUT over the last 0.5 us of every load-step plateau is 1.1985 to 1.1994 V.

## Output accuracy

There is no trim. The budget below adds the worst systematic terms of the accuracy bench at every corner and sweep point to three sigma of the 100-sample mismatch run at ss_cold (1.62 V, -40 C), with the two random terms taken together as a root sum of squares. The amplifier offset is fb minus vref in each sample, and the divider ratio is fb over VOUT, each referred to VOUT. It was made by `make error-budget` at commit f7e3b9f, on the extracted core.

| Term | mV | % of 1.2 V |
|---|---|---|
| Systematic offset (tt, 1 mA, centre of supply and temperature) | 0.33 | 0.027 |
| Process, corner centres about typical (1 mA) | 1.36 | 0.113 |
| Load regulation, 0.1 to 5 mA (worst point) | 2.95 | 0.246 |
| Line regulation, 1.62 to 1.98 V (worst point) | 1.09 | 0.091 |
| Temperature, -40 to 85 C (worst point) | 1.44 | 0.120 |
| Amplifier offset, 3 sigma (mismatch samples) | 15.23 | 1.269 |
| Divider ratio mismatch, 3 sigma (mismatch samples) | 6.44 | 0.537 |
| Random terms together (root sum of squares) | 16.54 | 1.378 |
| Sum, random terms taken together | 23.70 | 1.975 |
| Limit | 36.0 | 3.0 |

The sum is 1.98% against the 3% of the specification, and the mismatch dominates it. The worst VOUT error without mismatch is 2.82 mV (0.235%) over the 20 corner and sweep points, and the worst of the 100 mismatch samples is 14.34 mV (1.195%). Load regulation is the largest systematic term (2.95 mV from 0.1 to 5 mA). The process term has grown from 0.12 mV since ss_res_low became a corner, and the n1 ceiling's leak at 85 C added up to about 2 mV at the fast corners. The ceiling has since been removed (see the note on the ceiling's leak), and the budget was not run again.

## Curves

Each plot was made by `make plots` at commit f7e3b9f from fresh runs of tools/plots.toml, with ldo_core as its extracted layout. doc/plots/captions.md names each run.

![Load step at tt, ss_cold and ff_hot](plots/loadstep.png)

VOUT through the 0.1 to 5 mA load step and back (100 ns edges) at tt, ss_cold and ff_hot, each at its own supply and temperature (`signoff sim tools/plots.toml plot_loadstep`).

![Loop gain and phase](plots/loop.png)

Loop gain and phase at the divider tap by Tian's method at 0.1, 1 and 5 mA, tt (`signoff sim tools/plots.toml plot_loop`).

![PSRR](plots/psrr.png)

PSRR from 100 Hz to 10 MHz at 5 mA, tt (`signoff sim tools/plots.toml plot_psrr`).

![Dropout](plots/dropout.png)

VOUT against VIN at 5 mA, tt and ss_cold (`signoff sim tools/plots.toml plot_dropout`).

![Brown-out](plots/brownout.png)

VIN dips from 1.8 to 1.25 V for 10 us and then to 1.0 V for 10 us at 5 mA, tt; the second dip re-arms the soft-start (`signoff sim tools/plots.toml plot_brownout`).

![Power-up](plots/powerup.png)

VIN ramps from 0 to 1.8 V in 1 us and in 10 us with a 1.2 kOhm load, tt (`signoff sim tools/plots.toml plot_powerup` and `plot_powerup_fast`).

![Model and transistors](plots/model.png)

The model and the transistors through the same load step at tt, the model's parameters from the same run's block simulations (`signoff sim tools/plots.toml model`).

## Real-number model

model/ldo.sv is a real-number SystemVerilog model of the whole regulator for top-level simulations. It has real ports vin, vref (the reference's open-circuit voltage) and iload (in A) in, the four tap selects as sel[24:21], and vout out. A top-level user needs only the .sv file and one parameter file. The typical file is model/ldo_params_tt.txt. The model runs in Icarus (`iverilog -g2012`) and in Verilator (`--binary --timing`), and model/ldo_example_tb.sv shows its use:

```
iverilog -g2012 -o build/example model/ldo.sv model/ldo_example_tb.sv && vvp -n build/example
```

| Parameter | Default | Meaning |
|---|---|---|
| PARAMS | "ldo_params.txt" | parameter file, overridden by the plusarg +ldo_params=FILE |
| STEP_NS | 0.1 | fixed integration step in ns |
| REF_OHMS | 10e3 | source resistance of the reference, as in the benches |

Inside, the loop as built is integrated at a fixed step:

- Stage 1 is a tanh pair with its tail (slew) limit, in two equal halves each behind its own pole, integrating into n1 against the n1 load curve. The load curve holds the n1 floor. The integrator clamp is a curve of the current taken from n1 against n2.
- Stage 2 is a curve of the current into n2 against n1. ff2 is a tanh pair with its tail limit, in two halves behind their poles, into n2 against the n2 load curve (the XMd2 diode).
- ff3 is a tanh pair with its tail limit, in two halves behind their poles, into gate. Stage 3 is a two-way table of its sink over n2 and gate, clipped at its measured ceiling. The gate is pulled up by the curve of XR3, the cascoded replica and the pair outputs over VSG, and carries the core's, the wire's and the pass device's gate capacitance.
- The pass current is a two-way table over VSG and VSD, with the drops of the source and drain lines.
- The output node holds the 300 pF capacitor behind r_cap with c_wire, the divider with its bypass, and the load. r_cap, c_wire and the source and drain lines' r_source and r_drain are the wiring between the blocks; the parameter files written by model/characterise.py set them to zero, because every block is drawn and each leaf's extraction carries its own wiring. A chip's top-level simulation can set its own.
- The divider's ratio follows the selects: with tap k the lower leg is k/40 of the total, as drawn.
- The reference pin sits behind REF_OHMS and is kicked by fb through the input pairs.
- The soft-start holds the reference that the pairs see (vrs) at 0 on a rising supply. Once vin passes release_vin, the model waits for holdoff and then ramps vrs at ramp_rate until it meets the reference pin. Whenever vin falls below undervoltage_vin, vrs returns to 0 and the sequence starts again.

Every parameter comes from block simulations of the extracted ldo_core, ldo_pass, ldo_divider and ldo_cout at one corner, made by model/characterise.py. It holds n1, n2 and gate with sources and sweeps fb, n1, n2 and gate for the curves, reads capacitances and the pairs' poles from AC runs, and sweeps the pass device over VSG and VSD. The operating point of the whole regulator at 0.1 mA gives the model's starting point. The model starts there, with the soft-start over, when the supply is up at its first step. Otherwise it starts discharged with the soft-start armed.

The soft-start entries come from ldo_core alone with fb following vrs and the gate held 0.6 V under vin. The supply first ramps from 0 to vdd in 10 us, as in the power-up bench, and then falls at 1 mV/us.

| Entry | tt | Measured as |
|---|---|---|
| release_vin | 1.687 V | VIN when the ramp node (r in ldo_softstart) rises through 50 mV on the 10 us ramp |
| holdoff | 2.68 us | time from that instant to the start of the vrs ramp, its 10 to 90% line taken back to 0 |
| ramp_rate | 0.081 V/us | 80% of the final vrs over its 10 to 90% time |
| undervoltage_vin | 1.092 V | VIN at which vrs falls through half its value on the falling supply |

release_vin is taken on the 10 us ramp, so it carries the bias's own start-up delay on that ramp (1.27 V on the schematic core at tt). A supply of another slope can release the transistors' ramp at another VIN.

The sign-off runs this characterisation at every corner as the command bench `model`. It writes the parameter file into the run folder, runs the model through the 0.1 to 5 mA step with 100 ns edges, runs the transistors through the same step, and prints both undershoots and their difference. The bench `model_powerup`, at tt only, repeats the characterisation and powers both up as benches/powerup.sp does (0 to vdd in 10 us, 1.2 kOhm load, 60 us) and prints the highest VOUT and the 10 to 90% rise time of VOUT from 0 to its final value (the mean of the last 0.5 us), each with its difference. The 10% instant is the last rise of VOUT through 10% before it first reaches 90%, so that a bump ahead of the ramp does not count. `make model-params` rewrites the typical file. A file for another corner is ldo_params.txt in the model bench's run folder of that corner (`signoff sim signoff/ldo.toml model --corner ss_cold`).

The model leaves out reverse conduction of the pass device (VOUT above VIN), the bias and amplifier at supplies far below 1.62 V (they keep their currents at the characterised supply), noise, and the drain-gate charge of the stage 1 pair. At power-up this gives the model a bump of VOUT to 0.22 V at a VIN of 0.83 V, where the transistors stay at 0. The transistors' own bump when the bias starts (0.64 V at a VIN of 1.48 V at tt) is not in the model. At tt both bumps end before the ramp. The model is 4 to 13 mV light on the undershoot at the fast corners (see the note on the model's stage 1 lag).

| Corner | Model undershoot (mV) | Transistor undershoot (mV) | Difference (%) |
|---|---|---|---|
| tt | 126.4 | 131.3 | 3.73 |
| ss_cold | 117.8 | 119.3 | 1.27 |
| ff_hot | 122.7 | 136.2 | 9.93 |
| ff_res_high | 169.2 | 181.4 | 6.76 |
| ss_res_low | 102.6 | 102.9 | 0.32 |

| Corner | Model peak (V) | Transistor peak (V) | Model rise (us) | Transistor rise (us) | Rise difference (%) |
|---|---|---|---|---|---|
| tt | 1.2004 | 1.2006 | 4.712 | 4.692 | 0.43 |
| ss_cold | 1.1997 | 1.2003 | 7.783 | 7.543 | 3.19 |
| ff_hot | 1.2021 | 1.2021 | 3.115 | 5.525 | 43.6 |
| ff_res_high | 1.2021 | 1.2021 | 4.410 | 7.669 | 42.5 |
| ss_res_low | 1.1998 | 1.2019 | 5.633 | 5.382 | 4.65 |

The undershoot table is from the model bench in the CI run at commit b95cae8, the power-up table from the run at commit f7e3b9f (in the run at b95cae8, with the soft-start's ramp current from vref, the tt power-up peaks differ by 0.012% and the rise times by 1.0%), each corner at its own supply and temperature. The specification allows 20% on the undershoot at every corner. The rows model_powerup_peak and model_ramp allow 20% at tt only. At the fast corners the transistors' bump when the bias starts does not fall back under 10% of VOUT before the ramp, so their rise time counts from the bump (see the note on the model's power-up bump).

## Layout

![ldo macro layout](ldo_layout.png)

Every cell is drawn in Magic from the kit's device generators, one Tcl script each in layout/, and `make layout` writes their GDS and the macro's LEF. The capacitor array takes the right of the macro, with its vss bar on the bottom edge. ldo_core sits at the lower left, mirrored so that its port columns face the array. The pass array sits above the core's column edge, under the vin pin and against the array's vout bar, and the divider sits above the core, away from the pass device, on a sense line of its own from the vout pin.

| Cell | Size (um) | Drawn as | Own row, in its own configuration |
|---|---|---|---|
| ldo_core | 147.0 x 226.8 | rows of drawn units; the stage 1 input pair and its load ABBA with dummies, the ff3 pair and its mirrors interdigitated, the clamp's sense beside XMd2 | stage 3 ceiling |
| ldo_pass | 32.2 x 21.6 | 128 fingers (W 5, L 0.15) in four rows of 32, an n-tap column beside every row (no p+ finger more than 3.7 um from a tap), gate fed from both ends of every row | drain current at the dropout point, at least 5 mA |
| ldo_divider | 70.0 x 60.0 | 40 units of res_high_po (w 0.69, l 5.5) and two dummies, ABBA ten times with a p-tap ring, the bypass MIM beside them, transmission gates from taps 20 to 24 onto fb with their inverters and decode in one NMOS and one PMOS row | each tap over vout within 0.25% of k/40, selected through its pin, and tap 20 for two invalid patterns |
| ldo_cout | 508.7 x 359 | 165 plates of 30 x 30 um in 15 x 11, top plates on a metal4 and metal5 mesh, bottom plates one metal3 sheet | series resistance from the vout port at most 0.5 Ohm |
| ldo | 675.75 x 359 | the four cells with straps and the pins | load step and accuracy, extracted whole |

The straps are sized by the kit's technology LEF (sky130_fd_sc_hd, nominal), whose DCCURRENTDENSITY figures hold at Tj = 90 C: 2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3 and metal4, and 0.29 to 0.48 mA a cut for via to via3. The pass array's source and drain straps are 0.1 Ohm each from the farthest finger in its resistance extraction, to which Magic adds about 0.7 Ohm of p+ diffusion contacts on each side. The capacitor array's mesh is 0.09 Ohm from the farthest plate by hand and 0.03 Ohm in its extraction at 10 MHz.

Magic's extraction of the macro with wire resistance held 37,617 resistors, and one load step did not finish in 30 minutes, so the macro is extracted for capacitance only (note on wire resistance on the macro). 

The load step on the macro extracted whole sits beside the same step on the extracted leaves (CI run on a fresh clone of commit b95cae8, every corner with its supply and temperature sweeps):

| Figure | Extracted leaves | Extracted macro | Limit |
|---|---|---|---|
| Undershoot, 0.1 to 5 mA in 100 ns, worst | 181.4 mV | 181.8 mV | 200 mV |
| Overshoot, 5 to 0.1 mA in 100 ns, worst | 184.8 mV | 185.4 mV | 200 mV |
| Settling to 12 mV, worst | 1.048 us | 1.047 us | 2 us |
| VOUT error, 0.1 to 5 mA, worst | 0.1270% | 0.1270% | 3% |

Every worst case is at ff_res_high (1.62 V, 85 C for the step, -40 C for the settling and the error). The same run gives 13.59 mA through ldo_pass at the dropout point at ss_cold (at least 5 mA), every tap of the divider within 3.2e-5% of k/40 with the switches' leakage at ff and 85 C, and 0.030 Ohm of series resistance in ldo_cout. The output capacitance over the corners (280 to 352 pF, 315 pF at tt) is from the run at commit e9b552c, and the array has not changed.

