# Dropout flag

The flag reads the n1 floor's clamp current, which flows only while stage 1 pulls n1 below its floor. Three cuts failed before the one that was kept.

- The first cut also acted on the loop: while flagged, a copy of the clamp current discharged r, so that vrs would track just above fb and the return from a brown-out would be a ramp. Every action that lowers vrs ends the dropout that set the flag, so the flag and the ramp formed a relaxation loop: 15 to 175 flag toggles on the 10 ms supply ramp, and at ss_res_low, 1.25 V, the tracking pulled VOUT to 0 once the starved stage 1 lost its inputs. The flag now acts on nothing inside the regulator; deep brown-outs re-arm the soft-start through the undervoltage detector instead (see the note on the brown-out to 1.0 V).
- Copies of the floor follower XMcl, sharing its gate and source, leaked into n1 through a drain that sat at vin. A copy twice XMcl's size cost 3 dB of PSRR at ff_res_high, -40 C, 1.62 V (43.9 against 40.9 dB with the ceiling off, schematic).
- Sensing n1 with a replica of XM2 instead left no leak, but at 5 mA stage 3 runs near its ceiling and XM2 carries only about one unit, three times its floor current. With hysteresis the operating point at ff_res_high, -40 C, 1.62 V, 5 mA settled with the flag set.

Fix: XMkd, a wide lvt diode in the clamp's drain, passes the clamp current, and XMkm copies a quarter of it onto the timer node of ldo_softstart. The copy's output is not on n1, so it adds no leak, and the lvt diode leaves XMcl 0.2 to 0.3 V of headroom at 1.25 V. The timer sets the flag after about 2 us of more than 40% of the stage 1 tail and clears it under 10%. The flag stays clear through every load step, and stays clear in a 200 us hold at 1.25 V and 5 mA where VOUT holds within 3% (tt and both ff corners). It sets after about 25 us of that hold at ss_res_low, where VOUT is 15% low, and stays set. On the 10 ms supply ramp it switches one to five times over the five corners (extracted core). Scratch runs of these cases on the cells of this change, schematic for the hold.

It misses one real dropout: at ss_cold in the same hold VOUT is 9.6% low, but the stage 1 tail has lost its headroom at 1.25 V and the clamp carries less than the 40% of the tail that sets the flag, so it never sets. A flag that must see every low VOUT has to compare VOUT itself with its band, which the retention mode's ready will do.
