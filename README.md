# gatefeed_ldo

gatefeed_ldo is a capacitor-less low-dropout regulator on SKY130 that supplies 1.2 V at up to 5 mA to one clock-gated core domain. It needs no off-chip capacitor. Its output carries 300 pF of on-chip MIM, and its main figure is the undershoot when the core ungates and its load steps from 0.1 to 5 mA in 100 ns.

The error amplifier has three stages and no compensation capacitor. A PMOS-input five-transistor first stage gives the DC gain, and two common-source stages follow it. Two feed-forward transconductors take the same inputs. ff2 injects into the second stage output, and ff3, folded through current mirrors, drives the pass-device gate directly. The fast ff3 path sets the crossover and the main path takes over below it, so the loop answers a load step within a few ns while keeping its DC accuracy.

The gate is loaded by a resistor and a one-finger replica of the pass device, so that the crossover moves less than the pass device's gm does. A cascode gated by the reference takes the replica's drain, which keeps the replica in step with the pass device at 1.62 V, where DIBL would otherwise double its current. A floor on the first stage's output keeps the main path from winding down in dropout, so the regulator lets go of the gate within about 1.5 us when the supply comes back after a brown-out. An integrator clamp stops the first stage from raising its output while the last stage carries less than a share of its light-load current, a share taken from the bias. Without it, a few mV of winding after a load release turned the last stage off, and VOUT dipped up to 102 mV under its final value.

A soft-start cell holds the amplifier's reference (vrs) at zero until the bias runs, then ramps it to the 0.6 V reference, so VOUT comes up along a ramp instead of following the supply. An undervoltage detector re-arms the ramp when the supply falls below about 1.1 V, where the bias can no longer run, and a dropout flag (port dropout of ldo_core) marks a brown-out below the regulation point that has lasted longer than a load-step recovery, once the first stage's floor clamp carries more than 40% of its tail (it misses a dip to 1.25 V at ss_cold, where that tail has lost its headroom).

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

    Every block is drawn; the macro ldo places them and has the pins VIN, VSS, VREF, VOUT
    and SEL21 to SEL24, which switch the divider's tap (fb) from 20 to 21, 22, 23 or 24 units.
```

ldo_bias, ldo_softstart and ldo_erramp together form ldo_core, drawn in Magic from the kit's device generators (layout/ldo_core.tcl) with a common-centroid input pair. ldo_erramp takes vrs from ldo_softstart on its stage 1, ff2 and ff3 inputs. Every block is drawn, each by its own Magic Tcl script from the kit's device generators:

| Cell | Layout |
|---|---|
| ldo_core | bias, soft-start and error amplifier in rows of drawn units, 145.5 x 236.7 um |
| ldo_pass | 128 fingers of 5 um at L = 0.15 um in four rows of 32, an n-tap column beside every row, source straps up to a metal3 vin bar and drains on a metal4 plate into a metal4 vout bar, gate fed from both ends of every row, 32.2 x 21.6 um |
| ldo_divider | 40 equal res_high_po units (w 0.69, l 5.5, 3.12 kOhm) and a dummy at each end, the two legs as ABBA ten times, the 0.34 pF bypass MIM beside them, and transmission gates from taps 20 to 24 onto fb with their inverters and decode, 70.0 x 60.0 um |
| ldo_cout | 165 plates of cap_mim_m3_1 (30 x 30 um) in 15 columns and 11 rows, top plates on a metal4 and metal5 mesh into a 12 um vout bar, bottom plates one metal3 sheet into a 12 um vss bar, 508.7 x 359 um |
| ldo | the four leaves placed with straps, the divider sensing vout at the pin, 674.15 x 359 um, with a LEF written by Magic |

ldo is the macro, with pins vin, vss, vref, vout and sel21 to sel24 (table in the datasheet). The 0.6 V reference comes from outside the IP. Exactly one select high sets VOUT to 1.143, 1.091, 1.043 or 1.000 V (taps 21 to 24); no select, or any other pattern, gives tap 20 and 1.200 V. The selects are VIN-level logic and enter through the IP's own inverters, and a design that does not use them ties them low. The pass device cannot sink, so VOUT falls to a lower tap only through the divider and the load.

![ldo macro layout](doc/ldo_layout.png)

## Results

Every row at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high-sheet poly), ff_hot (ff, 1.98 V, 85 C, low-sheet poly), ff_res_high (ff, 1.62 V, 85 C, high-sheet poly) and ss_res_low (ss, 1.62 V, -40 C, low-sheet poly), with the rows' own supply and temperature sweeps. The two crossings of process and passives are corners of the sign-off. The figures come from the whole CI run (`.ci/run`, every configuration) on a fresh clone of commit e9b552c. "Extracted leaves" is the regulator with each of ldo_core, ldo_pass, ldo_divider and ldo_cout simulated as its own extracted layout (capacitance only) and no wiring between them; "extracted macro" is the macro ldo extracted whole (capacitance only). The pass array's and the capacitor array's own rows are extracted with wire resistance. The model's figures come from the real-number model, with parameters from block simulations of the same netlists at the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT after power-up, 1 mA load, typical | 1.164 to 1.236 | 1.2 | V | tt | 1.2 | 1.2 | met, extracted leaves |
| VOUT after power-up, 1 mA load | 1.164 to 1.236 | 1.202 | V | ff_res_high, 85 C, 1.98 V | 1.2 | 1.202 | met, extracted leaves |
| Start-up, VIN at 1.62 V to VOUT within 3% | at most 20 | 12.2 | us | ff_res_high, -40 C, 1.62 V | 4.466 | 12.2 | met, extracted leaves |
| VOUT error from 1.2 V, 0.1 to 5 mA, load and line | at most 3 | 0.2349 | % | ff_res_high, 85 C, 1.98 V | 0.04458 | 0.2349 | met, extracted leaves |
| Dropout at 5 mA, VOUT 2% below its value at 1.8 V | at most 200 | 115.4 | mV | ss_res_low, -40 C | 52.28 | 115.4 | met, extracted leaves |
| Quiescent current, no load | at most 250 | 155.2 | uA | tt | 155.2 | 155.2 | met, extracted leaves |
| Undershoot, 0.1 to 5 mA in 100 ns | at most 200 | 177.7 | mV | ff_res_high, 85 C, 1.62 V | 94.8 | 177.7 | met, extracted leaves |
| Overshoot, 5 to 0.1 mA in 100 ns | at most 200 | 181.3 | mV | ff_res_high, 85 C, 1.62 V | 107.6 | 181.3 | met, extracted leaves |
| Settling to 12 mV of final, either step | at most 2 | 1.626 | us | ff_res_high, 85 C, 1.62 V | 0.5981 | 1.626 | met, extracted leaves |
| Undershoot, stretch goal | at most 120 | 177.7 | mV | ff_res_high, 85 C, 1.62 V | 94.8 | 177.7 | missed (stretch, gates nothing) |
| Loop phase margin, broken at the divider tap | at least 45 | 45.6 | deg | ss_res_low, 5 mA, -40 C, 1.62 V | 45.6 | 76.28 | met, extracted leaves |
| Lowest loop phase below crossover | at least -180 | -155.1 | deg | ss_res_low, 0.1 mA, 85 C, 1.98 V | -155.1 | -104.1 | met, extracted leaves |
| PSRR at 10 kHz, 5 mA | at least 40 | 43.14 | dB | ff_res_high, -40 C, 1.62 V | 43.14 | 68.43 | met, extracted leaves |
| Share of samples meeting the 3% and 45 degree rows | at least 0.97 | 0.99 |  | ss_cold, mean of 100 samples | 0.99 | 0.99 | met, extracted leaves |
| Model undershoot against the transistors | at most 20 | 9.393 | % | ff_hot | 0.2617 | 9.393 | met, model against extracted leaves |
| Highest VOUT during power-up, supply ramp of 10 us, 1.2 kOhm load | at most 1.26 | 1.202 | V | ff_res_high, 85 C, 1.98 V | 1.2 | 1.202 | met, extracted leaves |
| Highest VOUT during power-up, supply ramp of 1 us, 1.2 kOhm load | at most 1.26 | 1.232 | V | ff_hot, 85 C, 1.98 V | 1.2 | 1.232 | met, extracted leaves |
| Start-up after a supply ramp of 1 us, VIN at 1.62 V to VOUT within 3% | at most 20 | 13.19 | us | ff_res_high, -40 C, 1.62 V | 6.156 | 13.19 | met, extracted leaves |
| Final VOUT less the lowest VOUT after the 5 to 0.1 mA edge | at most 50 | 102.3 | mV | ff_res_high, 85 C, 1.62 V | 11.92 | 102.3 | missed, pending, extracted leaves |
| VOUT after a 10 ms supply ramp from the zero-current state, 1 mA load | 1.164 to 1.236 | 1.202 | V | ff_res_high | 1.2 | 1.202 | met, extracted leaves |
| Highest VOUT during a 10 ms supply ramp, 1 mA load | at most 1.26 | 1.202 | V | ff_res_high | 1.2 | 1.202 | met, extracted leaves |
| VOUT peak above its value before a dip of the supply to 1.25 V, 5 mA | at most 200 | 246.9 | mV | ss_res_low, 85 C, 1.98 V | 51.19 | 246.9 | missed, pending, extracted leaves |
| Settling to 12 mV of final after the supply is back | at most 2 | 1.482 | us | ff_res_high, -40 C, 1.62 V | 0.01192 | 1.482 | met, extracted leaves |
| VOUT peak above its value before a dip of the supply to 1.0 V, 5 mA | at most 200 | 3.745 | mV | ff_res_high, 85 C, 1.98 V | -0.04604 | 3.745 | met, extracted leaves |
| Settling to 12 mV of final after the supply is back from 1.0 V | at most 2 | 13.24 | us | ff_res_high, -40 C, 1.62 V | 5.641 | 13.24 | missed, pending, extracted leaves |
| Bias unit current after a 10 ms supply ramp from the zero state | 0.7 to 1.4 | 0.7172 | uA | ss_cold | 0.7172 | 1.38 | met, schematic (ldo_bias alone) |
| Model undershoot, 0.1 to 5 mA in 100 ns, with parameters from this corner's block simulations | at most 200 | 165.4 | mV | ff_res_high | 101.5 | 165.4 | met, model |
| Model power-up peak against the transistors, 10 us supply ramp, 1.2 kOhm load | at most 20 | 0.01332 | % | tt | 0.01332 | 0.01332 | met, model against extracted leaves |
| Model 10 to 90% rise time of VOUT at power-up against the transistors | at most 20 | 0.2903 | % | tt | 0.2903 | 0.2903 | met, model against extracted leaves |
| Current ldo_core sinks from gate, 0.2 V below vin, with fb 50 mV under vref | at least 120 | 165.2 | uA | ss_cold | 165.2 | 318.6 | met, extracted (ldo_core alone) |
| Ramp of vrs from 0 to vref after the bias starts, 10 to 90% time over 0.8 | 5 to 10 | 3.851 | us | ss_res_low, 85 C, 1.98 V | 3.851 | 10.11 | missed, pending, extracted (ldo_core alone) |
| vrs less vref once the ramp is over, at 85 C | -200 to 200 | 0 | uV | tt, 85 C, 1.62 V | 0 | 0 | met, extracted (ldo_core alone) |
| Drain current at the dropout point: source at 1.376 V, gate at vss, drain at 1.176 V | at least 5 | 13.59 | mA | ss_cold | 13.59 | 21.07 | met, extracted with wire resistance (ldo_pass alone) |
| Tap 20 over vout, less one half, with vout at 1.2 V | -0.25 to 0.25 | 2.798e-11 | % | ff_hot | -1.252e-11 | 2.798e-11 | met, extracted (ldo_divider alone) |
| Series resistance of the capacitor array from its vout port, 10 MHz | at most 0.5 | 0.03001 | Ohm | ss_cold | 0.02999 | 0.03001 | met, extracted with wire resistance (ldo_cout alone) |
| Undershoot, 0.1 to 5 mA in 100 ns, macro extracted whole | at most 200 | 178.1 | mV | ff_res_high, 85 C, 1.62 V | 94.89 | 178.1 | met, extracted macro |
| Overshoot, 5 to 0.1 mA in 100 ns, macro extracted whole | at most 200 | 181.6 | mV | ff_res_high, 85 C, 1.62 V | 107.8 | 181.6 | met, extracted macro |
| Settling to 12 mV of final, either step, macro extracted whole | at most 2 | 1.627 | us | ff_res_high, 85 C, 1.62 V | 0.5973 | 1.627 | met, extracted macro |
| VOUT error from 1.2 V, 0.1 to 5 mA, load and line, macro extracted whole | at most 3 | 0.2349 | % | ff_res_high, 85 C, 1.98 V | 0.04458 | 0.2349 | met, extracted macro |

Every locked row is met on the extracted leaves, and the load step and accuracy on the extracted macro. The power-up peak, release dip, brown-out at 1.0 V, soft-start ramp, bias, model and leaf rows are the project's own. Four of them miss and stand in `signoff/pending`, which CI prints, each with three or more recorded attempts in doc/notes:

- The release dip (102.3 mV at ff_res_high, 85 C). Stage 3 turns off after the release, and ff3 alone must then sink the gate resistor's current. A stronger ff2 mends it but costs the margin and PSRR rows.
- The brown-out peak at ss_res_low (202.5 to 246.9 mV, the worst at 85 C and 1.98 V). Every other corner is at most 192.7 mV.
- The settling after a dip to 1.0 V (5.6 to 13.2 us). The bias cannot run at 1.0 V, so the undervoltage detector re-arms the soft-start and VOUT comes back along its ramp, with at most 3.7 mV of peak.
- The soft-start ramp (3.85 to 10.1 us against 5 to 10 us). The bias unit alone spans 2:1 over corners and temperature.

The lowest phase margin is 45.6 degrees (ss_res_low, 5 mA, -40 C, 1.62 V) and the mismatch yield 99 of 100 samples, against 47.7 degrees and 100 with schematic pass, divider and capacitor. By hand the 40 short divider units have 7.7 mV of mismatch at VOUT at 3 sigma, against 6.0 mV for the eight long ones; the failing sample was not examined further. The undershoot on the macro extracted whole (178.1 mV) is within 0.4 mV of the extracted leaves' (177.7 mV), so the straps between the blocks cost little of the 200 mV. With the pass array's wire resistance in, one load step at ff_res_high, 1.62 V, 85 C read 183.0 mV (note on wire resistance on the macro).

Every configuration of the same run passes DRC in Magic's full rules and the kit's KLayout deck and matches in LVS: ldo_core, ldo_pass, ldo_divider, ldo_cout and the macro ldo (242,020 um2), whose LEF passes the lef check. ldo_pass, ldo_divider, ldo_cout and the macro end in SIGNOFF PASS; ldo_core and ldo end in SIGNOFF OPEN only because of the pending rows above. The planted faults are the dead start-up device (caught by the bias row), the ff2 tail written with 2 units for 12 (model_undershoot), the reference switch of the soft-start tied to vin (powerup_fast_peak), the vrs-side half of the input pair wired to fb in the core's layout (LVS), and the divider's fb drawn at 19 units above vss (divider_ratio).

## Use

The main job, power-up and the load step at typical with their figures printed:

```
make demo
```

The tests:

```
make test
```

A real-number SystemVerilog model of the regulator serves top-level simulations. It needs only model/ldo.sv and one parameter file (model/ldo_params_tt.txt at typical), and runs in Icarus (`iverilog -g2012`) and Verilator (`--binary --timing`). The example testbench powers it up, steps the load and checks VOUT:

```
iverilog -g2012 -o build/example model/ldo.sv model/ldo_example_tb.sv && vvp -n build/example
```

The datasheet (doc/datasheet.md) describes the model, its parameters and how far it agrees with the transistors.

`make` builds the gm/ID tables, the GDS of every leaf and of the macro, and the macro's LEF (build/layout/ldo.lef) under build/. `make signoff` runs the whole sign-off of every configuration, as CI does (CI runs them side by side): signoff/ldo_core.toml, ldo_pass.toml, ldo_divider.toml and ldo_cout.toml judge each drawn leaf alone (DRC, LVS, extraction and one row on that cell), signoff/ldo_macro.toml judges the macro extracted whole (DRC, LVS, LEF and its load-step and accuracy rows), and signoff/ldo.toml runs every row of the specification on the regulator with every leaf extracted. `make crossings` runs each block's shortest bench at the two process and passive crossings, which are also corners of the sign-off. `make headroom`, `make ff3-sweep` and `make pass-pole` are the runs that the design review asked for. `make candidate` searches the loop model's grid, and `make candidate-check` evaluates the loop model on the cells as drawn and fails unless it agrees with the stability and loadstep benches within 3 degrees and 10% at tt, ss_cold and ff_hot (doc/review_runs.md). `make picture` redraws the macro's picture above. `make plots` draws the datasheet's curves from fresh simulations, `make model-params` rewrites the typical parameter file from the model bench's block simulations, `make error-budget` runs the accuracy bench at every corner and the 100-sample mismatch run and prints the accuracy budget, and `make datasheet-table` runs every bench at the typical point and prints the datasheet's table against the last `make signoff`.

## Tools

The project needs ngspice, Magic, Netgen and KLayout, Icarus Verilog and Verilator for the model, Python 3 with numpy, pytest, pytest-xdist and matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device |
| layout/ | one Magic Tcl script per drawn cell: the four leaves and the macro ldo |
| model/ | the real-number model, its typical parameter file, the script that takes its parameters from block simulations, and its testbenches |
| benches/ | ngspice testbenches, one per bench, and `measure.py`, which takes their figures |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tools/ | gm/ID tables, loop model and candidate search, headroom listing, ff3 sweep, layout picture, datasheet plots, error budget and datasheet table |
| tests/ | pytest tests, with hand-written inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the datasheet and its plots, the design review table, and notes on each design failure met |
