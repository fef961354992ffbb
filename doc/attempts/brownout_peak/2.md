# Brown-out peak, attempt 2: n1 floor

An n1 floor (XMck, XMcl, XMcv, XMcs, XMcr) holds n1 100 to 150 mV under its working level, with XMcr a copy of XM2 at a few percent of its current so that the floor follows XM2 over process and temperature. Kept.

| Corner | Peak (mV) |
|---|---|
| ss, low-sheet poly, 1.98 V, 85 C | 233.5 |
| tt, ss_cold, ff_hot, ff_res_high, both supply and temperature ends | at most 192 |

Figures as recorded in the note on brown-out recovery, extracted core, with the stage 1 tail at a third of a unit.
