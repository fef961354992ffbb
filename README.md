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

Every row at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high-sheet poly), ff_hot (ff, 1.98 V, 85 C, low-sheet poly), ff_res_high (ff, 1.62 V, 85 C, high-sheet poly) and ss_res_low (ss, 1.62 V, -40 C, low-sheet poly), with the rows' own supply and temperature sweeps. The two crossings of process and passives are corners of the sign-off. The figures come from the whole CI run (`.ci/run`, every configuration) on a fresh clone of commit b95cae8. "Extracted leaves" is the regulator with each of ldo_core, ldo_pass, ldo_divider and ldo_cout simulated as its own extracted layout (capacitance only) and no wiring between them; "extracted macro" is the macro ldo extracted whole (capacitance only). The pass array's and the capacitor array's own rows are extracted with wire resistance. The model's figures come from the real-number model, with parameters from block simulations of the same netlists at the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT after power-up, 1 mA load, typical | at least 1.164, at most 1.236 | 1.1997 | V | tt | 1.1997 | 1.1997 | met, extracted leaves |
| VOUT after power-up, 1 mA load | at least 1.164, at most 1.236 | 1.1995 | V | ss_cold, -40 C, 1.62 V | 1.1995 | 1.1999 | met, extracted leaves |
| Start-up, VIN at 1.62 V to VOUT within 3% | at most 20 | 13.511 | us | ss_cold, -40 C, 1.62 V | 8.1566 | 13.511 | met, extracted leaves |
| VOUT error from 1.2 V, 0.1 to 5 mA, load and line | at most 3 | 0.12702 | % | ff_res_high, -40 C, 1.62 V | 0.046988 | 0.12702 | met, extracted leaves |
| Dropout at 5 mA, VOUT 2% below its value at 1.8 V | at most 200 | 115.59 | mV | ss_res_low, -40 C | 52.373 | 115.59 | met, extracted leaves |
| Quiescent current, no load | at most 250 | 161.33 | uA | tt | 161.33 | 161.33 | met, extracted leaves |
| Undershoot, 0.1 to 5 mA in 100 ns | at most 200 | 181.42 | mV | ff_res_high, 85 C, 1.62 V | 96.057 | 181.42 | met, extracted leaves |
| Overshoot, 5 to 0.1 mA in 100 ns | at most 200 | 184.81 | mV | ff_res_high, 85 C, 1.62 V | 109.91 | 184.81 | met, extracted leaves |
| Settling to 12 mV of final, either step | at most 2 | 1.0481 | us | ff_res_high, -40 C, 1.62 V | 0.52806 | 1.0481 | met, extracted leaves |
| Undershoot, stretch goal | at most 120 | 181.42 | mV | ff_res_high, 85 C, 1.62 V | 96.057 | 181.42 | missed (stretch, gates nothing) |
| Loop phase margin, broken at the divider tap | at least 45 | 46.744 | deg | ss_res_low, 1 mA, -40 C, 1.98 V | 46.744 | 78.734 | met, extracted leaves |
| Lowest loop phase below crossover | at least -180 | -155.95 | deg | ss_res_low, 0.1 mA, 85 C, 1.98 V | -155.95 | -101.27 | met, extracted leaves |
| PSRR at 10 kHz, 5 mA | at least 40 | 44.206 | dB | ff_res_high, -40 C, 1.62 V | 44.206 | 68.723 | met, extracted leaves |
| Share of samples meeting the 3% and 45 degree rows | at least 0.97 | 1 |  | ss_cold, mean of 100 samples | 1 | 1 | met, extracted leaves |
| Model undershoot against the transistors | at most 20 | 9.9296 | % | ff_hot | 0.32437 | 9.9296 | met, extracted leaves |
| Highest VOUT during power-up, supply ramp of 10 us, 1.2 kOhm load | at most 1.26 | 1.2001 | V | ff_hot, -40 C, 1.98 V | 1.1997 | 1.2001 | met, extracted leaves |
| Highest VOUT during power-up, supply ramp of 1 us, 1.2 kOhm load | at most 1.26 | 1.2445 | V | ff_hot, 85 C, 1.98 V | 1.1997 | 1.2445 | met, extracted leaves |
| Start-up after a supply ramp of 1 us, VIN at 1.62 V to VOUT within 3% | at most 20 | 14.368 | us | ss_cold, -40 C, 1.62 V | 9.5047 | 14.368 | met, extracted leaves |
| Final VOUT less the lowest VOUT after the 5 to 0.1 mA edge | at most 50 | 32.642 | mV | ss_res_low, 85 C, 1.62 V | 1.5805 | 32.642 | met, extracted leaves |
| VOUT farthest from 1.2 V over the last 0.5 us of each load-step plateau, at 0.1 and 5 mA | at least 1.164, at most 1.236 | 1.1985 | V | ff_res_high, -40 C, 1.62 V | 1.1985 | 1.1994 | met, extracted leaves |
| VOUT after a 10 ms supply ramp from the zero-current state, 1 mA load | at least 1.164, at most 1.236 | 1.1995 | V | ss_cold | 1.1995 | 1.1999 | met, extracted leaves |
| Highest VOUT during a 10 ms supply ramp, 1 mA load | at most 1.26 | 1.2006 | V | tt | 1.1998 | 1.2006 | met, extracted leaves |
| Ramp of vrs from 0 to vref, 10 to 90% time over 0.8 | at least 5, at most 10 | 9.4758 | us | ff_res_high, -40 C, 1.62 V | 5.9939 | 9.4758 | met, extracted leaves |
| vrs less vref once the ramp is over, at 85 C | at least -200, at most 200 | -0.006572 | uV | ss_cold, 85 C, 1.62 V | -0.006572 | -0.0031739 | met, extracted leaves |
| VOUT peak above its value before a dip of the supply to 1.25 V, 5 mA | at most 200 | 246.83 | mV | ss_res_low, 85 C, 1.98 V | 52.058 | 246.83 | missed, pending, extracted leaves |
| Settling to 12 mV of final after the supply is back | at most 2 | 1.4609 | us | ff_res_high, -40 C, 1.62 V | 0.0071195 | 1.4609 | met, extracted leaves |
| VOUT peak above its value before a dip of the supply to 1.0 V, 5 mA | at most 200 | 0.48262 | mV | ss_res_low, -40 C, 1.98 V | -3.5687 | 0.48262 | met, extracted leaves |
| Settling to 12 mV of final after the supply is back from 1.0 V | at most 2 | 14.257 | us | ff_res_high, -40 C, 1.62 V | 9.1748 | 14.257 | missed, pending, extracted leaves |
| VOUT back within 1.164 to 1.236 V after the supply is back from 1.0 V | at most 20 | 13.632 | us | ss_cold, -40 C, 1.62 V | 8.2113 | 13.632 | met, extracted leaves |
| Bias unit current after a 10 ms supply ramp from the zero state | at least 0.7, at most 1.4 | 0.71719 | uA | ss_cold | 0.71719 | 1.3798 | met, extracted leaves |
| Model undershoot, 0.1 to 5 mA in 100 ns, with parameters from this corner's block simulations | at most 200 | 169.16 | mV | ff_res_high | 102.61 | 169.16 | met, extracted leaves |
| Model power-up peak against the transistors, 10 us supply ramp, 1.2 kOhm load | at most 20 | 0.012431 | % | tt | 0.012431 | 0.012431 | met, extracted leaves |
| Model 10 to 90% rise time of VOUT at power-up against the transistors | at most 20 | 0.99994 | % | tt | 0.99994 | 0.99994 | met, extracted leaves |
| Lowest VOUT in a notch under the lower of its two levels (the level entered, on the way down) | at most 3 | 3.4261 | % | ss_res_low, -40 C, 1.62 V | 1.225 | 3.4261 | missed, pending, extracted leaves |
| Highest VOUT in a notch over the higher of its two levels (the level left, on the way down) | at most 3 | 7.3086 | % | ff_res_high, 85 C, 1.98 V | 0.63396 | 7.3086 | missed, pending, extracted leaves |
| Highest VOUT while the tap returns from 24 to 20 | at most 1.236 | 1.2437 | V | ff_res_high, 85 C, 1.98 V | 1.2071 | 1.2437 | missed, pending, extracted leaves |
| VOUT farthest from the level entered over the last 0.5 us of every notch | at most 3 | 8.6368 | % | ff_res_high, 85 C, 1.98 V | 0.036103 | 8.6368 | missed, pending, extracted leaves |
| Current ldo_core sinks from gate, 0.2 V below vin, with fb 50 mV under vref | at least 120 | 165.22 | uA | ss_cold | 165.22 | 318.63 | met, extracted (ldo_core alone) |
| Drain current at the dropout point: source at 1.376 V, gate at vss, drain at 1.176 V | at least 5 | 13.587 | mA | ss_cold | 13.587 | 21.066 | met, extracted with wire resistance (ldo_pass alone) |
| Tap 20 over vout, less one half, with vout at 1.2 V | at least -0.25, at most 0.25 | -3.1067e-05 | % | ff_res_high | -3.1067e-05 | 2.7183e-05 | met, extracted (ldo_divider alone) |
| Selected tap over vout with sel21 alone high, against 21/40 (VOUT 1.143 V) | at least -0.25, at most 0.25 | -2.8809e-05 | % | ff_res_high | -2.8809e-05 | 2.4598e-05 | met, extracted (ldo_divider alone) |
| Selected tap over vout with sel22 alone high, against 22/40 (VOUT 1.091 V) | at least -0.25, at most 0.25 | -2.9301e-05 | % | ff_res_high | -2.9301e-05 | 2.1944e-05 | met, extracted (ldo_divider alone) |
| Selected tap over vout with sel23 alone high, against 23/40 (VOUT 1.043 V) | at least -0.25, at most 0.25 | -2.9369e-05 | % | ff_res_high | -2.9369e-05 | 1.9275e-05 | met, extracted (ldo_divider alone) |
| Selected tap over vout with sel24 alone high, against 24/40 (VOUT 1.000 V) | at least -0.25, at most 0.25 | -2.9016e-05 | % | ff_res_high | -2.9016e-05 | 1.6641e-05 | met, extracted (ldo_divider alone) |
| Selected tap over vout with sel22 and sel23 high, against tap 20 | at least -0.25, at most 0.25 | -2.789e-05 | % | ff_res_high | -2.789e-05 | 2.7183e-05 | met, extracted (ldo_divider alone) |
| Selected tap over vout with every select high, against tap 20 | at least -0.25, at most 0.25 | -2.789e-05 | % | ff_res_high | -2.789e-05 | 2.7183e-05 | met, extracted (ldo_divider alone) |
| Series resistance of the capacitor array from its vout port, 10 MHz | at most 0.5 | 0.030007 | Ohm | ss_cold | 0.029991 | 0.030007 | met, extracted with wire resistance (ldo_cout alone) |
| Undershoot, 0.1 to 5 mA in 100 ns, macro extracted whole | at most 200 | 181.83 | mV | ff_res_high, 85 C, 1.62 V | 96.198 | 181.83 | met, extracted macro |
| Overshoot, 5 to 0.1 mA in 100 ns, macro extracted whole | at most 200 | 185.35 | mV | ff_res_high, 85 C, 1.62 V | 110.27 | 185.35 | met, extracted macro |
| Settling to 12 mV of final, either step, macro extracted whole | at most 2 | 1.0474 | us | ff_res_high, -40 C, 1.62 V | 0.52917 | 1.0474 | met, extracted macro |
| VOUT error from 1.2 V, 0.1 to 5 mA, load and line, macro extracted whole | at most 3 | 0.12702 | % | ff_res_high, -40 C, 1.62 V | 0.046988 | 0.12702 | met, extracted macro |

Every locked row is met on the extracted leaves, and the load step and accuracy on the extracted macro. The power-up peaks, release dip, plateau ends, soft-start, brown-out at 1.0 V, notches, bias, model and leaf rows are the project's own. Six of them miss and stand in `signoff/pending`, which CI prints, each with three or more recorded attempts:

- The brown-out peak at ss_res_low (200.9 to 246.8 mV, the worst at 85 C and 1.98 V). Every other corner is at most 192 mV. Its seven attempts are in doc/attempts/brownout_peak, and the row is held out of reach.
- The settling after a dip to 1.0 V (9.2 to 14.3 us). The bias cannot run at 1.0 V, so the undervoltage detector re-arms the soft-start and VOUT comes back along its ramp. That return is a new power-up by design, and the row brownout_deep_restart holds it to 20 us (13.6 us at most). The row is held out of reach with three attempts in doc/attempts/brownout_deep_settling.
- The four notch rows. A one-unit tap step is met at 200 uA at every corner, but at 0 and 10 uA on fast devices at 85 C VOUT falls too slowly through the notches (up to 8.6% over its level at the end of a notch, ff_res_high, 1.98 V), because the integrator clamp holds the last stage at its share and the pass device cannot sink. At 10 uA at ss_res_low, -40 C, VOUT passes 3.4% under the level it enters (note on notches at no load and at 10 uA).

The integrator clamp brought the release dip from up to 102.3 mV to at most 32.6 mV at every corner with the rows' sweeps. The row is taken at -40 and 85 C; between them the clamp does not act, and the dip is 65.0 mV at tt, 1.8 V, 27 C (extracted leaves, note on the release dip). VOUT rests up to 1.244 V at no load and 85 C on fast devices, where the clamp holds the last stage at its share (schematic). The lowest phase margin is 46.7 degrees (ss_res_low, 1 mA, -40 C, 1.98 V) and the mismatch yield 100 of 100 samples, with a resistive load of 1.2 V over the load current; with current-sink loads the margin falls under 45 degrees at ss_res_low, 5 mA, and the yield at ss_cold falls under 97 of 100.

Every configuration of the same run passes DRC in Magic's full rules and the kit's KLayout deck and matches in LVS: ldo_core, ldo_pass, ldo_divider, ldo_cout and the macro ldo (242,590 um2), whose LEF, with the four select pins, passes the lef check. ldo_core, ldo_pass, ldo_divider, ldo_cout and the macro end in SIGNOFF PASS; ldo ends in SIGNOFF OPEN only because of the pending rows above. The whole CI run took 27 min 33 s. The planted faults are the dead start-up device (caught by the bias row), the ff2 tail written with 2 units for 12 (model_undershoot), the reference switch of the soft-start tied to vin (powerup_fast_peak), the clamp's diode XMcd gated from n2 instead of x (release_dip), the vrs-side half of the input pair wired to fb in the core's layout (LVS), and the divider's taps 20 and 21 swapped (divider_ratio).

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
