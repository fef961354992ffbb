# Spread of the soft-start ramp

The ramp of vrs is set by a bias current into a MOS capacitor, so it scales with 1 / unit current. The unit itself spans 0.72 to 1.44 uA over the corners and both temperature ends (its own row, bias_slow_start), which is the whole 2:1 of the 5 to 10 us window before any other spread. The current source and the follower add a temperature slope of their own, so every corner ramps fastest hot.

| Attempt | Ramp source | Ramp over corners, supplies and temperatures (us) |
|---|---|---|
| 1 | 1/8 unit (W 1, L 16) into 1.2 pF | 3.3 to 10.4 |
| 2 | 1/2 unit at the unit length (W 1, L 4) into 6 pF (kept) | 3.8 to 10.2 |
| 3 | 1/4 unit (W 1, L 8) into 3.4 pF | 4.3 to 13.6 |

Figures from `signoff sim` of benches/softstart.sp at tt, ss_cold, ff_hot, ff_res_high and ss_res_low, 1.62 and 1.98 V, -40 and 85 C, schematic, on the cells of this change. No source current from the bias can fit the window at every corner; one with a weaker temperature slope than the unit (a share set by a resistor) would be needed. The row softstart_ramp stays in signoff/pending with its best figure, and every power-up row that depends on the ramp (peak, start-up time) is met.
