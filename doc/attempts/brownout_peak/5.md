# Brown-out peak, attempt 5: ff2 tail at 20 units

The ff2 tail went from 12 to 20 units, so that ff2 can pull n2 down sooner when the supply returns.

| Figure | Value |
|---|---|
| brown-out peak, ss_res_low, 1.98 V, 85 C (mV) | 212.5 |

Rejected. The wider ff2 path cost loop margin and PSRR (see the note on the release dip), and the peak still missed 200 mV. Figure as recorded in the note on brown-out recovery, schematic.
