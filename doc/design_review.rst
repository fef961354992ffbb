Design review
=============

The plan was reviewed before any sizing by reviewers who had only the specification and the plan, and again later by reading the plan against the specification. Each finding below was worked as a concrete case. The table gives the case, how serious it was, what we changed, and the run in this project that covers it. Figures in the last column are schematic figures from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - An ff3 output tied to gate sits above its own common source (gate at 1.34 V at tt with no load, 1.65 V at ff_hot and 0.1 mA). The output device would conduct backwards and clamp gate high.
     - fatal
     - ff3 is folded. Each pair current goes into an NMOS mirror of ratio B = 2. One mirror sinks from gate, the other drives a pfet_01v8 mirror from vin that sources into gate. No pair drain touches gate.
     - ``make headroom`` (vds - vdsat of every ldo_erramp device, every corner and load); accuracy at ff_hot, 1.98 V; stability at ff_hot, 0.1 mA.
   * - 2
     - With only parasitic poles the main path still carries 78 dB at crossover and the phase passes -180 degrees at 4.4 MHz (tt, 1 mA).
     - fatal
     - The main path has exactly one slow pole, at n1. Stage 1 runs at 0.31 uA into the 1.7 pF gate of the stage 2 device, and n2 is diode-loaded (finding 10), so n1 is the only slow node. There is no capacitor element in ldo_erramp. The lag zero lands at 0.36 to 0.39 fc at 0.1 mA, not below fc / 5 (finding 14).
     - ``tests/test_ffloop.py`` (three-stage case with its surviving zero in closed form, and the diode-loaded lag zero); stability at every corner, 0.1, 1 and 5 mA.
   * - 3
     - At 0.1 mA the gate pole caps the crossover, so 20 dB of loop gain at 1 MHz and 45 degrees cannot both hold (ff_hot: fc p3 at most 33 MHz squared).
     - fatal
     - The 1 MHz gain line was dropped. The gate is loaded by 21 kOhm of res_high_po to vin with a one-finger replica of the pass device in parallel. The load step, not a small-signal line, judges speed.
     - ``tests/test_ffloop.py`` (gate-pole bound against a brute-force margin); stability at 0.1 mA at every corner; loadstep at every corner.
   * - 4
     - Crossover floors of 3 MHz at 0.1 mA and 10 MHz at 5 mA give 278 mV of undershoot and 310 mV of overshoot in a behavioural loop.
     - serious
     - The step is met in large signal. ff2 steers up to 100 uA of stage 3 current, ff3 up to 40 uA into gate, and a 0.34 pF bypass across the upper divider leg raises the feedback factor above a few MHz.
     - loadstep at tt, ss_cold and ff_hot.
   * - 5
     - ff3 is fully steered inside the 200 mV window, so the step is large-signal and a linear model cannot agree within 20%.
     - serious
     - ff3 runs in moderate inversion and reaches 57 to 65% of its full 40 uA swing at 100 mV on fb. Stage 3, through ff2 and the main path, carries the rest of the gate travel. The model carries every pair as a tanh with its tail limit, fitted to a 0.3 V sweep of fb either side of vref, and stage 3 as a table clipped at its measured ceiling.
     - ``make ff3-sweep`` (fb swept 150 mV either side of vref at each corner); loadstep at ss_cold; the model bench and its agreement row at every corner (1.5 to 9.4% in the sign-off run at c8b3e16).
   * - 6
     - At ss_cold the source behind 0.1 Ohm settles at 1.61988 V and never crosses 1.62 V, so startup_us cannot be measured.
     - serious
     - t0 is the instant the source reaches 1.62 V, 10 us x 1.62 / vdd, and the figure runs to the last entry of VOUT into the 3% band.
     - ``tests/test_measure.py`` (ramps ending exactly at and above 1.62 V); powerup at ss_cold.
   * - 7
     - Voltage injection behind the 30 kOhm tap reads a true 33.6 degree margin as 62.9 degrees.
     - serious
     - Tian's method in stability and mismatch, from a series voltage run and a shunt current run at the tap.
     - ``tests/test_measure.py`` (an RC loop with a 39.9 degree margin behind 30 kOhm and 100 fF reads within 1 degree, through the stability and mismatch decks).
   * - 8
     - At L = 0.15 um the replica is no ratio-N mirror: its VSD equals its VSG, so DIBL halves the effective ratio (48 to 69 against a drawn 120 at ss_cold).
     - serious
     - The gm/ID scripts take the replica at VSD = VSG and the pass device at VIN - 1.2 V, at 1.62 and 1.98 V. The stage 3 ceiling is sized for the replica current this gives (finding 11).
     - stability at 0.1 mA and loadstep at ss_cold and ff_hot.
   * - 9
     - A pass array of 500 um gives 213 mV of dropout at ss, -40 C and 5 mA, and the plan's output pole and gate figures were off.
     - minor
     - The pass array is 640 um in 128 fingers of 5 um. The output pole is taken from the simulated device.
     - dropout at every corner, -40 and 85 C; ``make pass-pole`` (AC of ldo_pass with its load at tt and ff_hot against the scripts' pole).
   * - 10
     - With n2 high-impedance the main path has two integrators, and holding both handovers below a fifth of the 4 MHz light-load crossover needs tens of pF on n1 and n2.
     - fatal
     - n2 is loaded by a diode (XMd2) that stage 3 mirrors 20 times, so stage 2 adds gain but no slow pole. This changes the architecture and was worked through the same way as the findings above.
     - stability at every corner; ``doc/notes/main-path-lag-zero.md``.
   * - 11
     - At ff_hot and -40 C the replica draws 125 uA at 5 mA and more in dropout, beyond the stage 3 ceiling, so the gate cannot fall and dropout reads 321 mV.
     - serious
     - Stage 3 ceiling raised to about 500 uA (25 uA into n2, mirror ratio 20).
     - dropout at every corner, -40 and 85 C.
   * - 12
     - The drawn ldo_core would be loaded but unused if the top level called ldo_bias and ldo_erramp directly, so rows reported as extracted would run on the schematic.
     - serious
     - ldo calls ldo_core, which holds ldo_bias and ldo_erramp, from the first circuit on. Once ldo_core is drawn its extracted netlist replaces it in every deck.
     - every bench includes ldo and ldo_core; the layout itself is still pending.
   * - 13
     - A 10 us supply ramp can start the beta multiplier through its own capacitance, so a broken start-up passes powerup at every corner. On a 10 ms ramp the bias can stay at zero.
     - serious
     - A power-up run with a 10 ms ramp from the zero state (uic) at every corner, with its own row, and a bias bench that does the same for ldo_bias alone.
     - rows function_slow_ramp and bias_slow_start; the planted fault dead_startup, which disables the start-up device, fails function_slow_ramp.
   * - 14
     - The plan's rules z <= fc / 5 at 0.1 mA and p3 >= 2 fc cost more step than they buy margin. In the loop model of the drawn circuit every design of the search grid that meets z <= fc / 5 has a behavioural step of 167 to 199 mV, over the 160 mV target.
     - serious
     - The circuit keeps z at 0.36 to 0.39 fc and p3 at 1.53 fc (ff_hot, 1 mA), and is judged on the margin and phase floor that the rules stood for. The search still prints both rules as missed targets, and ``make candidate`` reports that no candidate meets every plan rule.
     - stability rows (worst 51 degrees at ff_hot, 1 mA, 85 C, 1.98 V); ``make candidate-check``, whose model lies within 1.5 degrees of the transistor margins.
   * - 15
     - The supply and temperature sweeps covered accuracy, dropout, stability and PSRR only. At 1.62 V the load step was the weak side: 169.8 mV of undershoot at ff_hot and 85 C, 183.2 mV of overshoot at ff_hot and -40 C, none of which the corners' own supplies showed.
     - serious
     - The function, start-up and load-step rows are swept over 1.62 and 1.98 V and -40 and 85 C. The cause at low supply was the diode replica, which DIBL made draw twice its share at a pass-device VSD of 0.42 V. XMrc, gated by vref, now takes the replica's drain (``doc/notes/replica-dibl-low-supply.md``).
     - the locked rows themselves, swept; loadstep at 1.62 V at every corner.
   * - 16
     - Fast transistors with high-sheet poly at 1.62 V and 85 C miss three rows: 213.6 mV of undershoot, 226.9 mV of overshoot, 2.02 us of settling. The bias unit falls to 0.78 uA there, and every tail with it.
     - serious
     - The crossing is the corner ff_res_high of the sign-off. The bias runs near weak inversion so that its unit rises with temperature, ff3 and ff2 run nearer strong inversion with larger tails, and the replica is cascoded (``doc/notes/load-step-spread.md``, with three recorded attempts at the 160 mV target).
     - every row at ff_res_high in CI; ``make crossings`` for the slow, low-sheet crossing.
   * - 17
     - VOUT runs to the supply after a brown-out: 5 mA, supply to 1.25 V for 10 us and back in 1 us gives 1.73 V at tt. In dropout stage 1 winds n1 down to a few mV and XM3 sinks 500 uA until stage 1 recharges XM2.
     - serious
     - An n1 floor holds n1 100 to 150 mV under its working level, and XMp2 is cut to 12 units so that ff2 can empty n2 (``doc/notes/brownout-recovery.md``). The slow, low-sheet crossing still misses the peak (247.6 mV) and stays pending with three recorded attempts.
     - rows brownout_peak and brownout_settling at every corner, swept over supply and temperature; ``make crossings``.
   * - 18
     - Power-up overshoot is not measured. At tt VOUT reaches about 1.42 V near 8 us of the 10 us ramp.
     - minor
     - The powerup bench prints vout_peak_v, the highest VOUT up to the 60 us sample, at every corner. No limit is set; the figure goes to the datasheet.
     - powerup at every corner (figure vout_peak_v in the README table).


Large-signal behaviour
----------------------

The regulator with ldo_core drawn was reviewed again by reading its netlists, layout and benches and by running its benches at the four sign-off corners and at the slow, low-sheet crossing, with the supply and temperature sweeps (rows 19 to 23). The plan for the soft-start, the two-sided limit and the dropout flag was then handed to one reviewer who had only the specification, the plan and the cells, and who hunted faults at limits and mode changes (rows 24 to 34). The reviewer built the cell from the plan's ratios, so its figures are of that build. Figures in the last column are from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - VOUT follows VIN at power-up. The bias starts near 1.38 V with fb at 0, so ff3 and stage 3 pull the gate down while the main path sits at its floor: 1.410 to 1.507 V on the 10 us ramp, up to 1.85 V on a 1 us ramp (ff_hot, 1.98 V, 85 C).
     - serious
     - ldo_softstart holds vrs at vss until the bias runs and the ramp has passed the follower's threshold, then ramps it to vref; stage 1, ff2 and ff3 take vrs in place of vref.
     - rows powerup_peak, powerup_fast_peak and powerup_slow_peak (at most 1.26 V) at every corner, supply and temperature end; the fault soft_start_switch.
   * - 20
     - VOUT rings under its final value after a load release: 102.6 mV at ff_res_high, 1.62 V, 85 C, 85 to 96 mV at tt and ff_hot at 85 C.
     - serious
     - The cause is stage 3 turning off when n1 rises 17 mV, so ff3 alone must sink XR3's current; a ceiling on n1 does not reach it. The ff2 tail that mends it costs the margin and PSRR rows. Pending with three attempts (``doc/notes/release-dip.md``).
     - row release_dip (at most 50 mV), pending.
   * - 21
     - Brown-out peak at the slow, low-sheet crossing, 1.98 V, 85 C: 247.6 mV.
     - serious
     - The crossing is the corner ss_res_low of the sign-off. Neither the flag nor the ceiling acts in this dip (VOUT stays 1.7% low), and six attempts are recorded (``doc/notes/brownout-recovery.md``).
     - row brownout_peak at ss_res_low in CI, pending.
   * - 22
     - The loop scripts refused the built cell, so the sizing flow could not be rerun.
     - serious
     - The loop model takes the cascoded replica from a sweep of XMrep and XMrc as drawn, holds n1 inside the window found by a DC run of the cell, and adds the extracted core's wiring.
     - ``make candidate-check``: margins within 3 degrees and steps within 10% of the stability and loadstep benches at tt, ss_cold and ff_hot (doc/review_runs.md).
   * - 23
     - A brown-out below the regulation point was neither re-armed nor flagged: the soft-start did not re-arm at 1.25 V, and in deeper dips VOUT collapsed while nothing reported it.
     - serious
     - The dropout port is set after about 2 us of clamp current and cleared when it stops. An undervoltage detector re-arms the soft-start below 1.04 to 1.2 V of VIN, so a dip to 1.0 V returns as a soft-start. Its settling (5.5 to 12.9 us) misses the 2 us row (``doc/notes/deep-brownout.md``).
     - rows brownout_deep_peak and brownout_deep_settling (pending) at every corner and sweep point.
   * - 24
     - vrs is not driven during the hold-off and the ramp; the pairs' gate capacitance carries it up with VOUT. Power-up peaks of 1.52 to 1.96 V at the slow corners.
     - fatal
     - vrs is held until r passes the follower's threshold, a sink drives it during the ramp, and the switch is ten units wide (``doc/notes/soft-start-floating-reference.md``).
     - the power-up peak rows; the fault soft_start_switch.
   * - 25
     - The flag's action on r can pull VOUT to 0 V in a 1.25 V dip at ss_res_low, and the flag chatters in a long hold.
     - fatal
     - The flag acts on nothing inside the regulator; it only drives the dropout port, with hysteresis (``doc/notes/dropout-flag.md``).
     - brownout at ss_res_low; a 200 us hold at 1.25 V at every corner (flag steady, VOUT steady) run while designing.
   * - 26
     - The flag misses real dropout when the stage 1 tail has no headroom at 1.25 V, and clears at power-up before VOUT is valid.
     - serious
     - Partly mended: the clamp current is sensed through an lvt diode that keeps the floor's headroom, and the flag clears only when the clamp falls under a tenth of the tail. It still misses the hold at 1.25 V at ss_cold (VOUT 9.6% low, clamp under the 40% that sets it), and sets at ss_res_low (15% low). A power-good window for the retention mode's ready is left to that mode, which compares VOUT with its band (``doc/notes/dropout-flag.md``).
     - the 200 us hold at 1.25 V run while designing; none in CI yet.
   * - 27
     - Re-arming on a 1.0 V dip makes the 2 us settling row unreachable.
     - serious
     - Kept: the bias cannot run at 1.0 V, so the return is a soft-start with no overshoot. The row stays pending with three attempts.
     - row brownout_deep_settling, pending.
   * - 28
     - The dead detector, a copy of the bias start-up sense, never asserts at 1.0 V.
     - serious
     - The undervoltage detector re-arms the ramp, tripping at 1.04 to 1.2 V over corners and temperature, at least 45 mV under the 1.25 V dip.
     - brownout at every corner (the deep dip re-arms, the shallow one does not).
   * - 29
     - An ff2 tail large enough for the release dip costs the 45 degree row at ss_res_low, 1 mA, 1.98 V.
     - serious
     - The ff2 tail stays at 12 units; the release dip is pending.
     - stability rows at ss_res_low.
   * - 30
     - An n1 ceiling 150 mV over the working level leaks 32 to 40 nA at 85 C and shifts VOUT by 20 to 30 mV.
     - serious
     - The ceiling's knee sits 300 to 400 mV over the working level; its leak is 2.8 nA at ff_res_high, 85 C (``doc/notes/n1-ceiling-leak.md``).
     - accuracy and PSRR rows at every corner.
   * - 31
     - The impedance of vrs enters the loop: a small switch costs 3.4 to 3.7 degrees at 5 mA.
     - serious
     - XMsw is ten units of W 2, L 0.5, and the stability bench runs with ldo_softstart in.
     - stability rows at every corner, ss_res_low included.
   * - 32
     - A pfet_01v8 diode in the clamp's drain removes the n1 floor at 1.25 V.
     - serious
     - The sense diode XMkd is an lvt device of W 4, L 1.
     - brownout at ss_cold and ss_res_low.
   * - 33
     - The return peak after the 1.25 V dip is not fixed at the slow, low-sheet corner (240 mV at 1.98 V, 85 C).
     - serious
     - Agreed; pending (row 21).
     - row brownout_peak at ss_res_low.
   * - 34
     - The ramp time falls outside 5 to 10 us, because the unit current alone spans 2:1.
     - minor
     - Agreed; three sources were tried and the best spans 3.8 to 10.2 us (``doc/notes/soft-start-ramp-spread.md``). The start-up rows are met.
     - row softstart_ramp on ldo_core, pending.


Drawn macro
-----------

The plan for the drawn macro was checked against the retention mode that follows it (row 35). Before any leaf was drawn, its floorplan (placement, straps, pins, ties and the electromigration rule) was handed to one reviewer who had only the specification, the plan and the cells, and who hunted faults that a layout adds. The reviewer's figures are tt runs of the schematic at 1.62 V and 85 C with wire elements added by hand, and hand calculations (rows 36 to 39).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 35
     - The eight-unit divider has no 1.0 V tap. VOUT = 0.6 x 8 / k gives only 1.2 V and 0.96 V, and an exit from retention would be one 240 mV step.
     - fatal
     - ldo_divider is 40 equal units of w 0.69, l 5.5 (3.12 kOhm, 124.6 kOhm in all at tt, as before). The taps 20 to 24 units above vss give 1.200, 1.143, 1.091, 1.043 and 1.000 V. They are drawn and labelled; only tap 20 is fb.
     - ``divider_ratio`` on the extracted divider (taps 21 to 24 printed); accuracy and mismatch rows on the extracted leaves; planted fault ``tests/faults/divider_tap.patch`` (fb at 19 units above vss).
   * - 36
     - The macro's only extracted row, the undershoot, is taken from VOUT before the edge, so it cannot see a static error. With fb one unit high VOUT sat at 1.1436 V (4.7% low) while the undershoot read 135.1 mV.
     - serious
     - The macro's configuration also holds the accuracy, overshoot and settling rows at every corner and sweep. The tap fault is planted on the divider, whose ratio row and LVS both fail with it.
     - rows accuracy, overshoot and settling of ``signoff/ldo_macro.toml``; fault divider_tap in ``signoff/ldo_divider.toml``.
   * - 37
     - A 30 x 30 um pass array tapped only along its edges leaves the middle rows about 15 um from an n-tap, at the limit of LU.3, which only Magic's full style checks.
     - serious
     - An n-tap column stands on both sides of every row of 32 fingers, so no p+ finger is more than 3.7 um from a tap.
     - DRC of ldo_pass and of the macro in Magic's full rules and the kit's KLayout deck.
   * - 38
     - A vout join along the capacitor array's edge in the gap left by the floorplan cannot meet 0.5 Ohm (a 3 um metal4 strip 365 um long is 5.7 Ohm).
     - minor
     - The top plates are joined on a mesh over the array: each column one metal4 strip, each row one metal5 stripe, via4 fields at the crossings, into a 12 um metal4 and metal5 bar. The bottom plates are one metal3 sheet into a 12 um vss bar. By hand 0.09 Ohm from the farthest plate for each.
     - ``cout_esr`` on ldo_cout extracted with wire resistance.
   * - 39
     - The floorplan gave the divider unit as 3.05 kOhm, which the netlist's l = 5.5 um does not give (3.116 kOhm in the kit's model).
     - minor
     - The units are drawn at l = 5.5 um, and the plan's figure is 3.12 kOhm.
     - LVS of ldo_divider.

Checked without a fault: the strap widths and cut counts against the kit's electromigration figures; the drop along the pass device's drain strap, which lies inside the loop because the divider senses vout at the pin (the old wire estimates moved the undershoot by 2 mV); 1 Ohm of vss shared between the capacitor's return and the core (0.17 mV at DC); 10 fF from gate to fb (undershoot 143.4 mV against 144.3 mV); the gate strap's RC (a pole above 800 MHz); the 40-unit divider's mismatch by hand (7.7 mV at 3 sigma at VOUT, against 6.0 mV for the eight long units); and the pass device's heat (about 0.08 K 50 um away). The reviewer did not run the phase margin or PSRR with parasitics, nor any corner but tt.


Integrator clamp and tap switches
---------------------------------

The plan's design review, findings 19 to 23 and 28 to 32, came from reviews of the retention plan and of a first cure for the release ring, stage 1 gated by an error window. Rows 40 to 49 give each finding with the run of this project that covers it. Findings 19 to 22 concern the retention mode, which is built next, so their rows name where they are met today and what the mode adds. The clamp was then handed to one reviewer who had only the specification, the plan and the cells (rows 50 to 59).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 40
     - Entering retention in one tap step leaves fb 120 mV over vrs at 200 uA, and VOUT passes under 0.917 V (finding 19 of the plan's review).
     - serious
     - The tap moves one unit at a time, each notch held while the loop is in the active mode. The divider switches fb to one of taps 20 to 24, and the notch bench walks them one at a time.
     - notch rows at 0, 10 and 200 uA at every corner and sweep; the retention mode's entry bench follows with the mode.
   * - 41
     - XR3 and the divider take 29 of the 25 uA retention budget before any stage current (finding 20).
     - serious
     - Belongs to the retention mode, which raises the gate load and scales the bias. Nothing in this change adds current at no load except the clamp's share of 0.07 to 0.18 uA.
     - quiescent row (154.2 uA at tt, extracted leaves); the retention iq row follows with the mode.
   * - 42
     - The lag zero sits above the retention crossover at 10 uA (finding 21).
     - serious
     - Belongs to the retention mode (stage 1 scaled by more than ff3 under lp). The clamp is off in small signal from 0.1 to 5 mA, so the active loop is unchanged.
     - stability rows at every corner (45.5 degrees worst, ss_res_low, 5 mA); the retention stability bench follows with the mode.
   * - 43
     - A brown-out below the regulation point is neither re-armed nor flagged (finding 22).
     - serious
     - The dropout flag and the undervoltage re-arm were built with the soft-start. The clamp stays off in dropout (x under 3 mV), so stage 1 still drives n1 to its floor.
     - brownout rows at every corner and sweep; a 200 us hold at 1.25 V and 5 mA at ss_res_low, where the flag sets 52 us into the hold with VOUT at 1.022 V (scratch run, schematic).
   * - 44
     - Every notch winds the main path: a few mV of n1 turn stage 3 off, and after the last notch ff3 alone holds the gate (finding 23).
     - fatal
     - The integrator clamp on the actuator: XMsn copies XMd2 against a share from the bias unit, and XMca mirrors the shortfall out of n1. The same mechanism set the release dip, now 1.5 to 34.1 mV against up to 102.3 mV (extracted leaves).
     - release_dip and the notch rows at every corner and sweep; the planted fault ``tests/faults/clamp_diode.patch``.
   * - 45
     - With n1 frozen by an error window, stage 3 keeps the old load's current and the loop latches near 1.10 V (finding 28).
     - fatal
     - No error window. The clamp acts only while stage 3 is starved, and stage 1 integrates at every other time, so n1 always reaches the new load's level.
     - row plateau_end, VOUT over the last 0.5 us of each load-step plateau within 1.164 to 1.236 V (1.1985 to 1.1994 V, extracted leaves); the notch end rows.
   * - 46
     - An error window cannot be both wider than its sense's offset and narrow enough for n1 (finding 29).
     - fatal
     - The clamp's threshold is a current ratio, so no window and no voltage sense are needed.
     - mismatch_yield at ss_cold with the clamp in; the notch rows.
   * - 47
     - Diverting stage 1's tail kicks n1 by 10 to 18 mV at every engage and release (finding 30).
     - serious
     - Stage 1's tail and mirror keep running. XMca's gate moves by about 0.3 V on its diode, through about 1.2 fF of overlap, so under 0.4 fC reaches n1.
     - release_dip and the notch rows at every corner and sweep.
   * - 48
     - An error-gated stage 1 latches at power-up and after the 1.0 V re-arm, with VOUT near 2 vrs + 0.4 V (finding 31).
     - fatal
     - The clamp does not look at the error. While vrs ramps, fb lags it and stage 3 runs, so the clamp is off and stage 1 integrates with its floor.
     - rows powerup_peak, powerup_fast_peak and powerup_slow_peak (at most 1.2445 V, extracted leaves), brownout_deep_peak and brownout_deep_restart.
   * - 49
     - An error-gated stage 1 blinds the dropout flag (finding 32).
     - serious
     - In dropout stage 3 runs at its ceiling and the clamp is off, so the floor's clamp current still sets the flag.
     - the 200 us hold at 1.25 V at ss_res_low of row 43.
   * - 50
     - The first clamp's own loop (n1, XM2, n2, XMsn, x, XMca) was unstable wherever it engaged: -72 degrees at ff_hot, 85 C, 1.98 V at no load, and a 123 ns relaxation oscillation that held VOUT at up to 1.373 V (reviewer's runs on the cut with a steered one-unit tail).
     - fatal
     - The steal is now proportional and equal to the shortfall: XMcd takes what the copy falls short of, and XMca mirrors it one to one. n1 is the only integrating node of the clamp. A steal of four times the shortfall still held a limit cycle at no load, 85 C on fast devices (note on notches at no load and at 10 uA).
     - a 40 us run after a load step to 0, 5, 10 and 20 uA at ff_hot and ff_res_high, 85 C, both supplies: gate ripple under 1 uV at 5 uA and above, and at most 1.2 mV decaying at no load (scratch runs, schematic); notch rows.
   * - 51
     - A release from 5 mA to no load or 10 uA latched VOUT at 1.25 to 1.37 V at 85 C with the first clamp.
     - fatal
     - As row 50. With the kept clamp the releases to 0, 10 and 40 uA end at 1.1997 to 1.2441 V at every 85 C corner and supply, the highest at no load at ff_res_high, 1.98 V (row 53).
     - row plateau_end on the load step; release runs to 0, 10 and 40 uA at every 85 C corner and supply (scratch runs, schematic).
   * - 52
     - Notches at 85 C with 0 or 10 uA went the wrong way with the first clamp (tap 23 to 24 rising to 1.101 V at tt, 1.98 V).
     - fatal
     - As row 50. The kept clamp takes every notch at 200 uA, but VOUT still falls too slowly at 0 and 10 uA at the fast, hot corners (row 53), and undershoots by 3.16% at 10 uA at ss_res_low, -40 C.
     - the four notch rows, pending with three attempts.
   * - 53
     - Any clamp that holds stage 3 at a share lifts VOUT at no load, about 7 mV per uA of forced stage 3 current: 1.244 V at ff_res_high, 85 C, 1.98 V with the kept clamp, against 1.212 V without it.
     - serious
     - Accepted for the active mode, where no locked row is taken under 0.1 mA. The share was lowered from half a unit to a bias unit at six times its length, which the release dip allows (34.1 mV at most on the extracted leaves).
     - notch rows at 0 uA (pending); the datasheet states VOUT at no load.
   * - 54
     - The share rises with temperature while XMd2's light-load current falls, so the threshold spans 5 to 8% of XMd2's 0.1 mA current at -40 C and 14 to 35% at 85 C.
     - serious
     - Not changed in this cut. A share taken from a res_high_po replica of XR3 across the pass device's VSG would track what stage 3 sinks at light load. It is left for the retention mode, which must rework the light-load loop in any case.
     - notch rows at 10 uA at -40 C (undershoot pending at ss_res_low).
   * - 55
     - The first clamp's tail was twice stage 1's and in triode, and it drew 2.2 uA from n1 at engage and 2.7 to 5.5 fC at release.
     - serious
     - The tail and the steering pair are gone. XMca's gate moves with the x diode only.
     - release_dip and the notch rows.
   * - 56
     - With the clamp off, VOUT at no load on tap 24 is already 1.034 to 1.047 V at ff, 85 C, 1.98 V, over the 1.03 V retention limit, because ff3's folded output leaves the gate 89 to 109 mV under vin and the pass device then passes 7 to 9 uA.
     - serious
     - Belongs to the retention mode: a load on vout that outruns the pass device's leakage at tap 24, or more headroom for the gate.
     - the retention VOUT row at 0 uA, built with the mode.
   * - 57
     - The dropout flag sets 52 us into a 1.25 V hold at 5 mA at ss_res_low, -40 C, not about 2 us, because the floor's clamp current is only 0.059 uA there. The clamp does not change it.
     - serious
     - Open. The flag is the analog half of the retention mode's ready, which compares VOUT with its band directly (finding 26 of the plan's review).
     - the ready bench of the retention mode.
   * - 58
     - A step from no load to 5 mA gives 207.6 mV of undershoot at ff_res_high, 85 C, 1.62 V, with or without the clamp. A domain ungating from retention can start from no load.
     - serious
     - Belongs to the retention mode's ungating row (at most 200 mV from the retention load).
     - the retention exit bench.
   * - 59
     - The threshold's mismatch is about plus or minus 20% at 3 sigma, and the mismatch run at ss_cold cannot see a fault that only appears hot at light load.
     - minor
     - Accepted. The kept clamp is off at 0.1 mA and above at every corner (x at most 0.02 V), so the locked rows do not depend on the threshold.
     - mismatch_yield at ss_cold with the clamp in.
   * - 60
     - The documents named neither the stability rows' load nor VOUT's capacitance; current sinks or added capacitance leave less margin.
     - minor
     - Datasheet and README name the resistive load and the IP's 300 pF alone.
     - documents only.

The reviewer's figures are schematic runs on copies of the cells taken while the clamp was being sized, most on the first cut with a steered tail (rows 50 to 52, 55); rows 53, 56 to 59 hold for the kept clamp. The runs on the kept clamp named in the last column were made on the cells of this change.
