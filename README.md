# gatefeed_ldo

gatefeed_ldo is a capacitor-less low-dropout regulator on SKY130 that supplies 1.2 V at up to 5 mA to one clock-gated core domain. It needs no off-chip capacitor. Its output carries 300 pF of on-chip MIM, and its main figure is the undershoot when the core ungates and its load steps from 0.1 to 5 mA in 100 ns.

The error amplifier has three stages and no compensation capacitor. A PMOS-input five-transistor first stage gives the DC gain, and two common-source stages follow it. Two feed-forward transconductors take the same inputs. ff2 injects into the second stage output, and ff3, folded through current mirrors, drives the pass-device gate directly. The fast ff3 path sets the crossover and the main path takes over below it, so the loop answers a load step within a few ns while keeping its DC accuracy.

The gate is loaded by a resistor and a one-finger replica of the pass device, so that the crossover moves less than the pass device's gm does. A cascode gated by the reference takes the replica's drain, which keeps the replica in step with the pass device at 1.62 V, where DIBL would otherwise double its current. A floor and a ceiling on the first stage's output keep the main path from winding far from its working point, so the regulator lets go of the gate within about 1.5 us when the supply comes back after a brown-out.

A soft-start cell holds the amplifier's reference (vrs) at zero until the bias runs, then ramps it to the 0.6 V reference, so VOUT comes up along a ramp instead of following the supply. An undervoltage detector re-arms the ramp when the supply falls below about 1.1 V, where the bias can no longer run, and a dropout flag (port dropout of ldo_core) marks a brown-out below the regulation point that has lasted longer than a load-step recovery.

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

ldo_bias, ldo_softstart and ldo_erramp together form ldo_core, which is drawn in Magic from the kit's device generators (layout/ldo_core.tcl) with a common-centroid input pair. ldo_erramp takes vrs from ldo_softstart on its stage 1, ff2 and ff3 inputs. ldo_pass, ldo_divider and ldo_cout stay schematic, with estimated wire loads. ldo is the top level, with ports vin, vss, vref and vout. The 0.6 V reference comes from outside the IP.

![ldo_core layout](doc/ldo_core_layout.png)

## Results

Every locked row at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high-sheet poly), ff_hot (ff, 1.98 V, 85 C, low-sheet poly) and ff_res_high (ff, 1.62 V, 85 C, high-sheet poly, the crossing kept as a corner), with the rows' own supply and temperature sweeps. The figures come from the whole sign-off run (`.ci/run` on a fresh clone) at commit c8b3e16. ldo_core (bias and error amplifier) is simulated as its extracted layout, capacitance only; ldo_pass, ldo_divider and ldo_cout are schematic with estimated wire loads. Every transistor figure below is on that mix and marked "extracted core". The model's figures come from the real-number model, with parameters from block simulations of the same netlists at the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT after power-up, 1 mA load, typical | 1.164 to 1.236 | 1.1997 | V | tt | 1.1997 | 1.1997 | met, extracted core |
| VOUT after power-up, 1 mA load | 1.164 to 1.236 | 1.1995 | V | ss_cold, -40 C, 1.62 V | 1.1995 | 1.1999 | met, extracted core |
| Start-up, VIN at 1.62 V to VOUT within 3% | at most 20 | 1.482 | us | ff_res_high, -40 C, 1.98 V | 0 | 1.482 | met, extracted core |
| VOUT error from 1.2 V, 0.1 to 5 mA, load and line | at most 3 | 0.142 | % | ff_res_high, -40 C, 1.62 V | 0.048 | 0.142 | met, extracted core |
| Dropout at 5 mA, VOUT 2% below its value at 1.8 V | at most 200 | 109.4 | mV | ss_cold, -40 C | 55.5 | 109.4 | met, extracted core |
| Quiescent current, no load | at most 250 | 153.8 | uA | tt | 153.8 | 153.8 | met, extracted core |
| Undershoot, 0.1 to 5 mA in 100 ns | at most 200 | 179.5 | mV | ff_res_high, 85 C, 1.62 V | 99.6 | 179.5 | met, extracted core |
| Overshoot, 5 to 0.1 mA in 100 ns | at most 200 | 183.6 | mV | ff_res_high, 85 C, 1.62 V | 114.9 | 183.6 | met, extracted core |
| Settling to 12 mV of final, either step | at most 2 | 1.370 | us | ff_res_high, 85 C, 1.62 V | 0.646 | 1.370 | met, extracted core |
| Undershoot, stretch goal | at most 120 | 179.5 | mV | ff_res_high, 85 C, 1.62 V | 99.6 | 179.5 | missed (stretch, gates nothing) |
| Loop phase margin, broken at the divider tap | at least 45 | 50.96 | deg | ss_cold, 5 mA, -40 C, 1.62 V | 50.96 | 78.70 | met, extracted core |
| Lowest loop phase below crossover | at least -180 | -153.2 | deg | ss_cold, 0.1 mA, 85 C, 1.98 V | -153.2 | -101.3 | met, extracted core |
| PSRR at 10 kHz, 5 mA | at least 40 | 43.37 | dB | ff_res_high, -40 C, 1.62 V | 43.37 | 66.18 | met, extracted core |
| Share of samples meeting the 3% and 45 degree rows | at least 0.97 | 1 |  | ss_cold, mean of 100 samples | 1 | 1 | met, extracted core |
| Model undershoot against the transistors | at most 20 | 9.42 | % | ff_hot | 1.50 | 9.42 | met, model against extracted core |
| VOUT after a 10 ms supply ramp from the zero state, 1 mA load | 1.164 to 1.236 | 1.1995 | V | ss_cold | 1.1995 | 1.1999 | met, extracted core |
| VOUT peak above its value before a dip to 1.25 V, 5 mA | at most 200 | 192.3 | mV | ss_cold, 85 C, 1.98 V | 45.2 | 192.3 | met, extracted core |
| Settling after the supply is back from the dip | at most 2 | 1.467 | us | ff_res_high, -40 C, 1.62 V | 0.016 | 1.467 | met, extracted core |
| Bias unit current after a 10 ms ramp from the zero state | 0.7 to 1.4 | 0.7172 | uA | ss_cold | 0.7172 | 1.3798 | met, schematic (ldo_bias alone) |
| Model undershoot, 0.1 to 5 mA in 100 ns | at most 200 | 166.1 | mV | ff_res_high | 115.4 | 166.1 | met, model |

The slow-ramp, brown-out, bias and model-undershoot rows are the project's own. The model row runs once at each corner's own supply and temperature, and the model's undershoot against the transistors' is 125.6 against 130.5 mV at tt, 115.4 against 117.2 mV at ss_cold, 123.1 against 135.9 mV at ff_hot and 166.1 against 179.5 mV at ff_res_high. The configuration of the drawn core alone (`signoff run signoff/ldo_core.toml`, same run) ends in SIGNOFF PASS: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match of 48 devices and 5 ports, an area of 21,390 um2, its stage 3 ceiling row met (at least 120 uA; 165.2 to 318.6 uA, least at ss_cold) and the planted layout fault caught by LVS. The whole run of signoff/ldo.toml ends in SIGNOFF PASS. Its planted faults are both caught: the dead start-up device by the slow-ramp row, and the ff2 tail written with 2 units for 12 by the model-undershoot row (201.9 to 295.3 mV in the model, at every corner).

The power-up bench also prints the highest VOUT during the 10 us supply ramp, with no limit set: 1.410 to 1.507 V over all corners and sweep points (worst ss_cold, 85 C, 1.98 V; 1.477 V at tt), from the same run. VOUT follows the ramp until the loop takes hold.

The bias row has little room at both ends (0.717 uA at ss_cold, 1.380 uA at ff_hot), because the bias unit now rises with temperature on purpose (see the note on the load-step spread). The brown-out peak at the slow, low-sheet crossing, which CI does not run, misses its row (247.6 mV, `make crossings`) and is listed in `signoff/pending`. Open items are listed in `signoff/pending`, which CI prints.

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

`make` builds the gm/ID tables and the ldo_core layout under build/. `make signoff` runs the whole sign-off of both configurations, as CI does: signoff/ldo_core.toml judges the drawn core alone (DRC, LVS, extraction, its stage 3 ceiling row and the planted layout fault), and signoff/ldo.toml runs every row of the specification on the regulator with the extracted core. `make crossings` runs each block's shortest bench at the two process and passive crossings, which are also corners of the sign-off. `make headroom`, `make ff3-sweep` and `make pass-pole` are the runs that the design review asked for. `make candidate` searches the loop model's grid, and `make candidate-check` evaluates the loop model on the cells as drawn and fails unless it agrees with the stability and loadstep benches within 3 degrees and 10% at tt, ss_cold and ff_hot (doc/review_runs.md). `make picture` redraws the layout picture above. `make plots` draws the datasheet's curves from fresh simulations, `make model-params` rewrites the typical parameter file from the model bench's block simulations, `make error-budget` runs the accuracy bench at every corner and the 100-sample mismatch run and prints the accuracy budget, and `make datasheet-table` runs every bench at the typical point and prints the datasheet's table against the last `make signoff`.

## Tools

The project needs ngspice, Magic, Netgen and KLayout, Icarus Verilog and Verilator for the model, Python 3 with numpy, pytest and matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device |
| layout/ | the Magic Tcl script that draws ldo_core |
| model/ | the real-number model, its typical parameter file, the script that takes its parameters from block simulations, and its testbenches |
| benches/ | ngspice testbenches, one per bench, and `measure.py`, which takes their figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tools/ | gm/ID tables, loop model and candidate search, headroom listing, ff3 sweep, layout picture, datasheet plots, error budget and datasheet table |
| tests/ | pytest tests, with hand-written inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the datasheet and its plots, the design review table, and notes on each design failure met |
