# Load step spread over the crossings

The fast transistors with high-sheet poly at 1.62 V (the crossing kept as the corner ff_res_high) gave 224 mV of undershoot, 255 mV of overshoot and 2.13 us of settling at -40 C in the first circuit, and 214 mV, 227 mV and 2.02 us at 85 C (schematic). Slow transistors with low-sheet poly were the other end: 97 mV of undershoot, and a margin of 46.9 degrees at 1 mA.

The bias unit current set most of the spread. The beta multiplier ran in moderate inversion, so the unit followed 1 / R squared, from 0.66 uA (ff, high-sheet, -40 C, 1.62 V) to 1.51 uA (ss, low-sheet, 85 C, 1.98 V). It also rose only 16% from -40 to 85 C while the weak-inversion pairs lost 54% of their gm per current, so every corner was slowest hot. The large-signal step needs about 60 uA more sink at gate for 5 mA than for 0.1 mA (replica and XR3), and at 100 mV on fb ff3 supplied 13 uA of it and the ff2 path 33 uA.

Fix, in three recorded attempts against the design target (160 mV either way, 50 degrees):

| Attempt | Change | Worst undershoot and overshoot (mV) | Least margin (deg) |
|---|---|---|---|
| 1 | Cascoded replica (note on the replica at low supply) | 169 and 168, ff_res_high, 85 C | 31.1, ss with low-sheet poly, 1 mA |
| 2 | ff3 pair at W = 6 um, 30 tail units; ff2 pair at W = 3 um, 12 units; bias units at W = 3 um (near weak inversion, rising with temperature); n1 floor; 12 units in XMp2 | 172 and 179, ff_res_high, 85 C | 48.8, ss with low-sheet poly |
| 3 | Cells in the drawn units (note on drawn units), bias resistor to L = 27 um, replica to 7.5 um, then stage 1 at half a unit (note on PSRR), on the extracted core | 180 and 184, ff_res_high, 85 C | 51.0 at the sign-off corners, 46.0 at ss with low-sheet poly |

The first two rows are schematic runs of a sweep script kept outside the project. The third is the extracted core in the same script, then `signoff run signoff/ldo.toml` and `make crossings`. The README table has the sign-off figures. The 160 mV target is missed at the kept crossing and at 1.62 V and 85 C of the sign-off corners, where the rows of 200 mV still hold, and the 50 degree target holds at every sign-off corner but not at the slow, low-sheet crossing. A faster step at ff_res_high costs margin at the slow, low-sheet crossing, so the two ends of the bias spread are what is left to close.
