# Ring after a load release

After the 5 to 0.1 mA edge VOUT overshoots, the gate goes to vin and the main path winds: n1 rises only 17 mV over its 0.1 mA level, but that is enough for XM2 to take all of XMp2's current, so n2 collapses and XM3 turns off. When VOUT falls back through 1.2 V, ff3 alone must sink the 15 to 20 uA that XR3 carries at the gate's working level, and it needs about 50 mV at fb for that. VOUT dips under its final value until n1 has come back, 0.5 to 0.8 us after the edge. The dip is worst hot: 92.6 mV at ff_res_high, 85 C, 1.62 V (schematic, `signoff sim signoff/ldo.toml loadstep --schematic` on the cells of this change).

Experiments with ideal clamps on the first circuit at ff_res_high, 85 C, 1.62 V showed where the cause lies:

| Ideal element | Release dip (mV) |
|---|---|
| none | 94.6 |
| n1 ceiling 5 mV over n1's 0.1 mA level | 88.8 |
| gate ceiling at VSG 0.35 V | 104.1 |
| n2 floor holding n2 within 30 mV of its working level | 48.8 |

Only keeping stage 3 near its light-load current mends the ring, and a floor that close to a level which moves with load and corner cannot be drawn without a tracking reference.

Three attempts are recorded. The row stays in signoff/pending with its best figure.

| Attempt | Change | Release dip (mV) | Other effect |
|---|---|---|---|
| 1 | n1 ceiling (kept, see the note on its leak) | 92.6 | none on the dip, n1 never reaches it in a release |
| 2 | ff2 tail 16, 20 and 24 units | 68.8, 46.8, 29.6 | margin 49.9, 45.9 and 42.7 degrees at ss_res_low (schematic), PSRR 40.9 dB at 16 units; rejected |
| 3 | a rectified push into n2 when fb falls 15 mV under vrs (ideal source) | 47 at 0.5 mS | limit cycles at 0.7 mS, which the spread of any drawn version covers; rejected |

The figures of attempts 2 and 3 are schematic runs at ff_res_high, 85 C, 1.62 V, with the stability rows at every corner for attempt 2.
