# Brown-out peak, attempt 7: integrator clamp on the actuator

The integrator clamp in ldo_erramp (XMsn, XMsp, XMcd, XMca) takes stage 1's output current off n1 while stage 3 carries less than a share of its light-load current. It was built for the release dip and was run here for the brown-out peak. In the dip to 1.25 V n1 winds down, not up, and stage 3 carries more than its light-load current, so the clamp stays open through the dip and the return.

| ss_res_low | Peak (mV) |
|---|---|
| 1.62 V, -40 C | 179.5 |
| 1.98 V, -40 C | 188.1 |
| 1.62 V, 85 C | 194.8 |
| 1.98 V, 85 C | 234.5 |

Run: `signoff sim signoff/ldo.toml brownout --schematic --corner ss_res_low -j 2`, on the cells with the clamp and the ramp-current soft-start. Over every other corner and sweep point the peak is 43.1 to 179.1 mV (`signoff sim signoff/ldo.toml brownout --schematic -j 2`, same cells). The row still misses 200 mV at ss_res_low, 1.98 V, 85 C.
