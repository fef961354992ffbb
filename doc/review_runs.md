# Runs named by the design review

These runs are not rows of the specification. They check the assumptions that the design review found unsafe, and are rerun by hand with the make targets below. Each table names the run that made it. All are on the schematic.

## Headroom

`make headroom` solves the operating point at tt, ss_cold and ff_hot with no load and at 0.1, 1 and 5 mA, and lists vds - vdsat of every ldo_erramp device. It fails when a signal-path device is under 50 mV. The replica XMrep is a diode and is listed but not judged.

The first run failed once: XMpo at ff_hot with no load had -23 mV (see the note on the ff3 source mirror). After the fix the run passed on the first circuit, whose eight smallest margins were:

| Device | Margin (mV) | Where |
|---|---|---|
| XMpo | 63 | ff_hot, no load |
| XMf3b | 93 | ff_hot, no load |
| XMf3a | 94 | ff_hot, 5 mA |
| XMrep | 100 | ff_hot, no load |
| XMt1 | 108 | ss_cold, no load |
| XMtf2 | 111 | ss_cold, 5 mA |
| XMf2b | 154 | ff_hot, 5 mA |
| XMtf3 | 155 | ss_cold, no load |

The run on the present circuit fails with 31 device operating points under 50 mV (`make headroom`, schematic, before the stage 1 tail went to half a unit). They fall in three groups:

- XMck and XMrc are listed LOW at every point. XMck is the source of the n1 floor and carries no current outside dropout. XMrc is a closed switch at high supply by design (see the note on the replica at low supply).
- XMf3a and XMf3b have 19 mV at ff_hot. The ff3 pair now runs near strong inversion in 1.5 um units, with a saturation voltage of 0.33 V.
- XMtf2 has 13 mV at ss_cold and XMpo 48.6 mV at ff_hot with no load.

The listing judges the plan's 50 mV rule, which is not a row. Every row holds at these corners in the sign-off run. The headroom script has not been taught which devices leave saturation by design, so the run stays failing and is recorded here.

## ff3 linear range

`make ff3-sweep` holds the gate 0.78 V below vin and sweeps fb from 150 mV below to 150 mV above vref on ldo_erramp with its bias. It prints the net current that the folded ff3 output sources into gate (full swing is 40 uA either way).

| fb - vref (mV) | -150 | -100 | -50 | 0 | 50 | 100 | 150 |
|---|---|---|---|---|---|---|---|
| tt (uA) | -34.8 | -26.4 | -14.7 | -1.1 | 12.6 | 24.3 | 32.8 |
| ss_cold (uA) | -34.5 | -27.6 | -16.4 | -1.8 | 12.6 | 23.8 | 30.6 |
| ff_hot (uA) | -30.9 | -23.2 | -12.8 | -0.4 | 12.5 | 24.4 | 34.2 |

At 100 mV on fb, which is 200 mV at VOUT, ff3 gives 57 to 65% of its full 40 uA swing (the 20 uA tail times B = 2), so the pair is far from a hard switch inside the 200 mV window. The model must still carry its tanh shape.

## Output pole

`make pass-pole` runs ldo_pass with its load (resistor 1.2 V / iload, the divider, ldo_cout and the vout wire estimate) at VIN of the corner, finds the gate voltage that gives 1.2 V, and takes the output pole from the -3 dB point of vout over an AC drive on the gate. The scripts' pole comes from the pass table at the same point.

| Corner | Load | Simulated pole (kHz) | Scripts' pole (kHz) | Ratio |
|---|---|---|---|---|
| tt | 0.1 mA | 151.5 | 151.9 | 1.003 |
| tt | 1 mA | 1281 | 1299 | 1.014 |
| tt | 5 mA | 4791 | 4973 | 1.038 |
| ff_hot | 0.1 mA | 198.8 | 199.0 | 1.001 |
| ff_hot | 1 mA | 1662 | 1684 | 1.014 |
| ff_hot | 5 mA | 5976 | 6201 | 1.038 |

## Crossings

`make crossings` runs each block's shortest bench at the two passive-against-transistor crossings, both supply ends and both temperature ends: ff with high-sheet poly (ff_res_high, a corner of the sign-off since it missed rows in the first circuit) and ss with low-sheet poly (ss_res_low). Slow and cold is the ss_cold corner, and fast and hot at low supply is ff_hot at 1.62 V, both swept in the sign-off. The figures below are from `make crossings` on the circuit as committed with this record, with ldo_core extracted.

| Bench, figure | ff_res_high | ss_res_low | Row |
|---|---|---|---|
| bias, unit current after a 10 ms ramp (uA) | 0.965 | 0.993 | 0.7 to 1.4 |
| loadstep, undershoot (mV) | 115.3 to 179.6 | 95.0 to 134.0 | at most 200 |
| loadstep, overshoot (mV) | 131.8 to 183.6 | 107.9 to 145.0 | at most 200 |
| loadstep, settling (us) | 0.91 to 1.37 | 0.57 to 0.86 | at most 2 |
| stability, margin (deg) | 59.0 to 78.7 | 46.0 to 70.3 | at least 45 |
| stability, lowest phase (deg) | -148.1 | -154.5 | at least -180 |
| powerup_slow, VOUT (V) | 1.1997 | 1.1995 | 1.164 to 1.236 |
| accuracy, error (%) | 0.060 to 0.142 | 0.062 to 0.076 | at most 3 |
| brownout, peak (mV) | 45.2 to 134.7 | 183.4 to 247.6 | at most 200 |
| brownout, settling (us) | 0.11 to 1.47 | 0 to 0.40 | at most 2 |

Each range runs over 1.62 and 1.98 V and -40 and 85 C, and the stability range also over 0.1, 1 and 5 mA. One figure misses its row: the brown-out peak at ss_res_low reaches 205.2 mV at 1.62 V and 247.6 mV at 1.98 V, both at 85 C. It stands in signoff/pending with the three attempts of the note on brown-out recovery. The design target of the load step (160 mV and 50 degrees) is missed at ff_res_high (179.6 mV) and at ss_res_low (46.0 degrees, 5 mA, 1.62 V, -40 C), as the note on the load-step spread records.

The first circuit, run the same way before the repairs, gave at ff_res_high 224.3 mV of undershoot, 254.9 mV of overshoot and 2.13 us of settling at 1.62 V and -40 C, and 213.6, 226.9 mV and 2.02 us at 1.62 V and 85 C. At ss_res_low it met every load-step row (at most 115 mV), with a least margin of 46.9 degrees at 1 mA, 1.98 V and 85 C.

## Extracted core in the decks

With ldo_core listed in signoff/ldo.toml under its layout key, each run folder's cells.spice opens with the line `* ldo_core, extracted by Magic` followed by the flat extracted subcircuit (208 coupling and ground capacitors at the time of this record), and `.subckt ldo_core` appears nowhere else in the deck. This was read in the accuracy and loadstep run folders of `signoff sim signoff/ldo.toml accuracy` and `loadstep` at tt. Only ldo_pass, ldo_divider and ldo_cout are simulated from their schematics.

## Loop model against the transistors

`make candidate-check` evaluates the loop model on the cells as drawn and runs the two benches it is judged against, both on the extracted core at each corner's own supply and temperature (tt at 1.8 V and 27 C, ss_cold at 1.62 V and -40 C, ff_hot at 1.98 V and 85 C):

```
signoff sim signoff/ldo.toml stability --corner C --at vdd=V --at temp=T --at iload=100u,1m,5m --out build/candidate-check/stability_C -j 2
signoff sim signoff/ldo.toml loadstep --corner C --at vdd=V --at temp=T --out build/candidate-check/loadstep_C -j 2
```

The bench figures are read from spec/values.csv in each folder. The check fails when a model margin differs from the Tian-method margin by more than 3 degrees, when the behavioural undershoot or overshoot differs from the bench's by more than 10%, and when a bench does not run or leaves a figure out. The model takes the wiring capacitance of ldo_core from the extracted netlist that the stability bench simulated. Because the benches run the drawn core, a cell edited without its layout shows up as a disagreement.

The figures below are from `make candidate-check` on 2026-12-23, on the cells and layout of the change that added the integrator clamp and the divider's tap switches. The check passed. The n1 window that the model holds n1 in comes from the cell's own DC run: 0.339 to 1.227 V at tt, 0.414 to 1.435 V at ss_cold, 0.279 to 1.031 V at ff_hot, with no ceiling drawn. The behavioural step carries the clamp, which takes from n1 the share less the copy of the n2 diode's current.

The first run of this change failed at 0.1 mA at all three corners (model 3.9 to 4.5 degrees over the bench), because the model did not see the wiring that the tap switches and their route put on fb (15 fF to vss, 17 fF to vout and 29 fF to the divider's other nets, at tt). The model now adds the extracted divider's capacitance on fb to the core's, every other net taken as AC ground.

| Corner | Load | Model margin (deg) | Bench margin (deg) | Gap (deg) |
|---|---|---|---|---|
| tt | 0.1 mA | 66.6 | 64.6 | +2.0 |
| tt | 1 mA | 59.1 | 58.0 | +1.1 |
| tt | 5 mA | 66.5 | 65.2 | +1.3 |
| ss_cold | 0.1 mA | 70.7 | 69.1 | +1.6 |
| ss_cold | 1 mA | 58.2 | 56.5 | +1.7 |
| ss_cold | 5 mA | 53.3 | 52.3 | +1.0 |
| ff_hot | 0.1 mA | 53.5 | 50.7 | +2.8 |
| ff_hot | 1 mA | 53.4 | 52.7 | +0.7 |
| ff_hot | 5 mA | 71.3 | 70.8 | +0.5 |

| Corner | Model undershoot (mV) | Bench undershoot (mV) | Gap | Model overshoot (mV) | Bench overshoot (mV) | Gap |
|---|---|---|---|---|---|---|
| tt | 125.3 | 131.3 | -4.6% | 141.7 | 143.2 | -1.0% |
| ss_cold | 118.6 | 119.3 | -0.6% | 132.3 | 133.3 | -0.8% |
| ff_hot | 137.1 | 136.2 | +0.6% | 144.6 | 153.3 | -5.6% |

The largest gap is the margin at ff_hot, 0.1 mA, 2.8 degrees over the bench, against the 3 allowed. The switches' own junctions on fb are not in the model. The soft-start, the undervoltage detector, the flag, the n1 floor and the clamp carry no current in regulation, so the model takes them as off loads on the nodes they touch. The model still reports plan rules that the drawn cells miss, such as the ff3 pair 20 mV from saturation at ff_hot. These are rules of the plan, not rows, and do not fail the check.
