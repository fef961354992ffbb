# VOUT ran to the supply after a brown-out

With the supply at 1.25 V for 10 us and 5 mA of load, the first circuit's VOUT peaked 335 to 712 mV above 1.2 V when the supply came back (schematic, every corner). In dropout fb stays below vref, so stage 1 wound n1 down to a few mV. XM2 turned off, XMd2 took all of XMp2's 25 uA and XM3 sank 500 uA from gate. When the supply returned, ff2 could steer only 5 uA out of n2 and ff3 only 40 uA into gate, and XM3 let go only after stage 1 had recharged the 1.7 pF of XM2 at 0.31 uA.

Fix:
- An n1 floor (XMck, XMcl, XMcv, XMcs, XMcr) holds n1 100 to 150 mV under its working level. XMcr is XM2 at a few percent of its current, so the floor follows XM2 over process and temperature. The follower's leak into n1 stays under 1 nA, which keeps the floor out of the accuracy budget.
- XMp2 went from 25 to 12 units and ff2 to 12 units, so ff2 can empty n2 by itself. With the cascoded replica, dropout needs far less sink than before (the stage 3 ceiling row on ldo_core holds at least 120 uA).

After the fix the peak is at most 192 mV and the settling at most 1.47 us at tt, ss_cold, ff_hot and ff_res_high over both supply and temperature ends (extracted core, with the stage 1 tail of the note on PSRR; see the README table for the sign-off run).

The slow, low-sheet crossing still misses the peak: 247.6 mV at 1.98 V and 85 C (`make crossings`, recorded under Crossings in the runs named by the design review). It is now the corner ss_res_low of the sign-off. The first three attempts were made with the stage 1 tail at a third of a unit:

| Attempt | Change | Peak at ss, low-sheet, 1.98 V, 85 C (mV) | Other effect |
|---|---|---|---|
| 1 | XMp2 at 12 units, no floor | 206 at ss_cold, 1.98 V, 85 C; settling 2.1 to 4.2 us at -40 C | n1 still falls to 0.06 V at -40 C |
| 2 | n1 floor added (kept) | 233.5 | every sign-off corner met |
| 3 | XMp2 at 10 units | 184 | accuracy error at 1.62 V, -40 C and 5 mA rose from 0.35 to 1.5%, dropout to 152 mV; rejected |

It stays in signoff/pending with its figure. The low-sheet crossing carries the largest bias current, so XMp2 there outweighs the ff2 tail by the same ratio as everywhere, and only a ratio of XMp2 to ff2 below one clears it, which attempt 3 showed the accuracy cannot afford at the cold end.

With the soft-start, the dropout flag and the n1 ceiling in, the slow, low-sheet corner still peaks at 241 mV at 1.98 V and 85 C (schematic, `signoff sim signoff/ldo.toml brownout --schematic` on the cells of that change). In that dip VOUT sits at 1.18 V, 10 mV of error winds n1 down 170 mV without reaching the floor, and the flag does not set. When the supply returns, the ff2 and ff3 tails have no headroom while vin climbs with fb high (XMtf2 gives 7 of its 17 uA at VIN = 1.47 V), so n2 stays high until stage 1 has recharged n1.

| Attempt | Change | Peak at ss_res_low, 1.98 V, 85 C (mV) | Other effect |
|---|---|---|---|
| 4 | soft-start, flag and ceiling | 241.4 | every other corner met |
| 5 | ff2 tail 20 units | 212.5 | margin and PSRR lost, see the note on the release dip |
| 6 | XMtf2 as three units of W 2, L 1 for less saturation voltage | 223.3 | none |
| 7 | integrator clamp on the actuator, with the ramp-current soft-start | 234.5 | 179.5 to 194.8 mV at the other three ss_res_low points, 43.1 to 179.1 mV at every other corner |

The integrator clamp only stops stage 1 from raising n1 while stage 3 is starved. In the dip n1 winds down and stage 3 carries more than its light-load current, so the clamp stays open and the return is as before (schematic, `signoff sim signoff/ldo.toml brownout --schematic -j 2`, also with `--corner ss_res_low`, on the cells with the clamp). The row brownout_peak stays in signoff/pending for this corner, now as out of reach with a record of each of the seven attempts.
