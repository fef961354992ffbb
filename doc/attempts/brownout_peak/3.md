# Brown-out peak, attempt 3: XMp2 at 10 units

XMp2 went from 12 to 10 units with the n1 floor in, so that ff2 outweighs the stage 2 source by more.

| Figure | Before | After |
|---|---|---|
| brown-out peak, ss, low-sheet poly, 1.98 V, 85 C (mV) | 233.5 | 184 |
| accuracy error, 1.62 V, -40 C, 5 mA (%) | 0.35 | 1.5 |
| dropout (mV) | | 152 |

Rejected, because the accuracy budget cannot afford the error at the cold end. Figures as recorded in the note on brown-out recovery.
