# gatefeed_ldo

gatefeed_ldo is a capacitor-less low-dropout regulator on SKY130 that supplies 1.2 V at up to 5 mA to one clock-gated core domain. It needs no off-chip capacitor. Its output carries 300 pF of on-chip MIM, and its main figure is the undershoot when the core ungates and its load steps from 0.1 to 5 mA in 100 ns.

The error amplifier has three stages and no compensation capacitor. A PMOS-input five-transistor first stage gives the DC gain, and two common-source stages follow it. Two feed-forward transconductors take the same inputs. ff2 injects into the second stage output, and ff3, folded through current mirrors, drives the pass-device gate directly. The fast ff3 path sets the crossover and the main path takes over below it, so the loop answers a load step within a few ns while keeping its DC accuracy.

The gate is loaded by a resistor and a one-finger replica of the pass device, so that the crossover moves less than the pass device's gm does. A cascode gated by the reference takes the replica's drain, which keeps the replica in step with the pass device at 1.62 V, where DIBL would otherwise double its current. A floor and a ceiling on the first stage's output keep the main path from winding far from its working point, so the regulator lets go of the gate within about 1.5 us when the supply comes back after a brown-out.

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
```

ldo_bias, ldo_softstart and ldo_erramp together form ldo_core, which is drawn in Magic from the kit's device generators (layout/ldo_core.tcl) with a common-centroid input pair. ldo_erramp takes vrs from ldo_softstart on its stage 1, ff2 and ff3 inputs. ldo_pass, ldo_divider and ldo_cout stay schematic, with estimated wire loads. ldo is the top level, with ports vin, vss, vref and vout. The 0.6 V reference comes from outside the IP.

![ldo_core layout](doc/ldo_core_layout.png)

## Results

Every row at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high-sheet poly), ff_hot (ff, 1.98 V, 85 C, low-sheet poly), ff_res_high (ff, 1.62 V, 85 C, high-sheet poly) and ss_res_low (ss, 1.62 V, -40 C, low-sheet poly), with the rows' own supply and temperature sweeps. The two crossings of process and passives are corners of the sign-off. The figures come from the whole sign-off run of both configurations (`make signoff`) at commit f7e3b9f; `.ci/run` runs the same. ldo_core (bias, soft-start and error amplifier) is simulated as its extracted layout, capacitance only; ldo_pass, ldo_divider and ldo_cout are schematic with estimated wire loads. Every transistor figure below is on that mix and marked "extracted core". The model's figures come from the real-number model, with parameters from block simulations of the same netlists at the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT after power-up, 1 mA load, typical | 1.164 to 1.236 | 1.2 | V | tt | 1.2 | 1.2 | met, extracted core |
| VOUT after power-up, 1 mA load | 1.164 to 1.236 | 1.202 | V | ff_res_high, 85 C, 1.98 V | 1.2 | 1.202 | met, extracted core |
| Start-up, VIN at 1.62 V to VOUT within 3% | at most 20 | 12.2 | us | ff_res_high, -40 C, 1.62 V | 4.466 | 12.2 | met, extracted core |
| VOUT error from 1.2 V, 0.1 to 5 mA, load and line | at most 3 | 0.2346 | % | ff_res_high, 85 C, 1.98 V | 0.04737 | 0.2346 | met, extracted core |
| Dropout at 5 mA, VOUT 2% below its value at 1.8 V | at most 200 | 116.7 | mV | ss_res_low, -40 C | 55.38 | 116.7 | met, extracted core |
| Quiescent current, no load | at most 250 | 155.2 | uA | tt | 155.2 | 155.2 | met, extracted core |
| Undershoot, 0.1 to 5 mA in 100 ns | at most 200 | 180.2 | mV | ff_res_high, 85 C, 1.62 V | 95.72 | 180.2 | met, extracted core |
| Overshoot, 5 to 0.1 mA in 100 ns | at most 200 | 184.8 | mV | ff_res_high, 85 C, 1.62 V | 108.8 | 184.8 | met, extracted core |
| Settling to 12 mV of final, either step | at most 2 | 1.589 | us | ff_res_high, 85 C, 1.62 V | 0.5678 | 1.589 | met, extracted core |
| Undershoot, stretch goal | at most 120 | 180.2 | mV | ff_res_high, 85 C, 1.62 V | 95.72 | 180.2 | missed (stretch, gates nothing) |
| Loop phase margin, broken at the divider tap | at least 45 | 47.7 | deg | ss_res_low, 1 mA, -40 C, 1.98 V | 47.7 | 78.31 | met, extracted core |
| Lowest loop phase below crossover | at least -180 | -154.4 | deg | ss_res_low, 0.1 mA, 85 C, 1.98 V | -154.4 | -101.7 | met, extracted core |
| PSRR at 10 kHz, 5 mA | at least 40 | 42.23 | dB | ff_res_high, -40 C, 1.62 V | 42.23 | 67.86 | met, extracted core |
| Share of samples meeting the 3% and 45 degree rows | at least 0.97 | 1 |  | ss_cold, mean of 100 samples | 1 | 1 | met, extracted core |
| Model undershoot against the transistors | at most 20 | 9.031 | % | ff_hot | 0.2165 | 9.031 | met, model against extracted core |
| Highest VOUT during power-up, supply ramp of 10 us, 1.2 kOhm load | at most 1.26 | 1.202 | V | ff_res_high, 85 C, 1.98 V | 1.2 | 1.202 | met, extracted core |
| Highest VOUT during power-up, supply ramp of 1 us, 1.2 kOhm load | at most 1.26 | 1.239 | V | ff_hot, 85 C, 1.98 V | 1.2 | 1.239 | met, extracted core |
| Start-up after a supply ramp of 1 us, VIN at 1.62 V to VOUT within 3% | at most 20 | 13.19 | us | ff_res_high, -40 C, 1.62 V | 6.156 | 13.19 | met, extracted core |
| Final VOUT less the lowest VOUT after the 5 to 0.1 mA edge | at most 50 | 102.4 | mV | ff_res_high, 85 C, 1.62 V | 10.03 | 102.4 | missed, pending, extracted core |
| VOUT after a 10 ms supply ramp from the zero-current state, 1 mA load | 1.164 to 1.236 | 1.202 | V | ff_res_high | 1.2 | 1.202 | met, extracted core |
| Highest VOUT during a 10 ms supply ramp, 1 mA load | at most 1.26 | 1.202 | V | ff_res_high | 1.2 | 1.202 | met, extracted core |
| VOUT peak above its value before a dip of the supply to 1.25 V, 5 mA | at most 200 | 253.4 | mV | ss_res_low, 85 C, 1.98 V | 47.6 | 253.4 | missed, pending, extracted core |
| Settling to 12 mV of final after the supply is back | at most 2 | 1.497 | us | ff_res_high, -40 C, 1.62 V | 0.02412 | 1.497 | met, extracted core |
| VOUT peak above its value before a dip of the supply to 1.0 V, 5 mA | at most 200 | 3.744 | mV | ff_res_high, 85 C, 1.98 V | -0.1233 | 3.744 | met, extracted core |
| Settling to 12 mV of final after the supply is back from 1.0 V | at most 2 | 13.27 | us | ff_res_high, -40 C, 1.62 V | 5.641 | 13.27 | missed, pending, extracted core |
| Bias unit current after a 10 ms supply ramp from the zero state | 0.7 to 1.4 | 0.7172 | uA | ss_cold | 0.7172 | 1.38 | met, schematic (ldo_bias alone) |
| Model undershoot, 0.1 to 5 mA in 100 ns, with parameters from this corner's block simulations | at most 200 | 167.8 | mV | ff_res_high | 102.3 | 167.8 | met, model |
| Model power-up peak against the transistors, 10 us supply ramp, 1.2 kOhm load | at most 20 | 0.01524 | % | tt | 0.01524 | 0.01524 | met, model against extracted core |
| Model 10 to 90% rise time of VOUT at power-up against the transistors | at most 20 | 0.4259 | % | tt | 0.4259 | 0.4259 | met, model against extracted core |
| Current ldo_core sinks from gate, 0.2 V below vin, with fb 50 mV under vref | at least 120 | 165.2 | uA | ss_cold | 165.2 | 318.6 | met, extracted (ldo_core alone) |
| Ramp of vrs from 0 to vref after the bias starts, 10 to 90% time over 0.8 | 5 to 10 | 3.851 | us | ss_res_low, 85 C, 1.98 V | 3.851 | 10.11 | missed, pending, extracted (ldo_core alone) |
| vrs less vref once the ramp is over, at 85 C | -200 to 200 | 0 | uV | tt, 85 C, 1.62 V | 0 | 0 | met, extracted (ldo_core alone) |

Every locked row is met. The power-up peak, release dip, brown-out at 1.0 V, soft-start ramp, bias and model rows are the project's own. Four of them miss and stand in `signoff/pending`, which CI prints, each with three or more recorded attempts in doc/notes:

- The release dip (102.4 mV at ff_res_high, 85 C). Stage 3 turns off after the release, and ff3 alone must then sink the gate resistor's current. A stronger ff2 mends it but costs the margin and PSRR rows.
- The brown-out peak at ss_res_low (201.0 to 253.4 mV). Every other corner is at most 198.0 mV.
- The settling after a dip to 1.0 V (5.6 to 13.3 us). The bias cannot run at 1.0 V, so the undervoltage detector re-arms the soft-start and VOUT comes back along its ramp, with at most 3.7 mV of peak.
- The soft-start ramp (3.85 to 10.1 us against 5 to 10 us). The bias unit alone spans 2:1 over corners and temperature.

The model's power-up agrees with the transistors at tt within 0.02% on the peak and 0.43% on the rise time of VOUT (same run). The configuration of the drawn core alone (`signoff run signoff/ldo_core.toml`, same run) passes DRC in Magic's full rules and the kit's KLayout deck, matches in LVS (81 devices and 6 ports), has an area of 34,421 um2, meets its stage 3 ceiling row and its vrs error row, and catches its planted layout fault; it ends in SIGNOFF OPEN only because the soft-start ramp row is pending. The planted circuit faults of signoff/ldo.toml are the dead start-up device (function_slow_ramp), the ff2 tail written with 2 units for 12 (model_undershoot), and the reference switch of the soft-start tied to vin (powerup_fast_peak).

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
