# Settling after the dip to 1.0 V, attempt 1: no re-arm, dropout flag pulls vrs to fb

The soft-start was not re-armed by the dip. The dropout flag pulled vrs down to fb, so that the loop would return from the dip without winding up.

| Figure | Value |
|---|---|
| peak after the 1.0 V dip, 85 C (mV) | 208 to 269 |
| settling after the 1.0 V dip, ff_hot (us) | 1.4 |
| flag changes on the 10 ms supply ramp | 15 to 175 |

Rejected. The flag chattered on the slow supply ramp, and in the dip to 1.25 V at ss_res_low it pulled VOUT to 0. Figures as recorded in the note on the brown-out to 1.0 V.
