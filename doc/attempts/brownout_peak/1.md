# Brown-out peak, attempt 1: XMp2 at 12 units, no n1 floor

XMp2 went from 25 to 12 units and the ff2 tail to 12 units, so that ff2 could empty n2 by itself after the dip. The stage 1 tail was then a third of a unit.

| Corner | Peak (mV) | Settling (us) |
|---|---|---|
| ss_cold, 1.98 V, 85 C | 206 | |
| every corner, -40 C | | 2.1 to 4.2 |

Figures as recorded in the note on brown-out recovery. n1 still fell to 0.06 V at -40 C, so the settling row was lost there. The n1 floor of attempt 2 followed.
