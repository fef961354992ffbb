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

Three attempts were recorded before the cure below.

| Attempt | Change | Release dip (mV) | Other effect |
|---|---|---|---|
| 1 | n1 ceiling (kept, see the note on its leak) | 92.6 | none on the dip, n1 never reaches it in a release |
| 2 | ff2 tail 16, 20 and 24 units | 68.8, 46.8, 29.6 | margin 49.9, 45.9 and 42.7 degrees at ss_res_low (schematic), PSRR 40.9 dB at 16 units; rejected |
| 3 | a rectified push into n2 when fb falls 15 mV under vrs (ideal source) | 47 at 0.5 mS | limit cycles at 0.7 mS, which the spread of any drawn version covers; rejected |

The figures of attempts 2 and 3 are schematic runs at ff_res_high, 85 C, 1.62 V, with the stability rows at every corner for attempt 2.

## Cure: a clamp on the actuator

The cure keeps stage 3 on instead of bounding n1. XMsn copies XMd2's current against a share of 0.09 to 0.24 uA from XMsp, a bias unit at six times its length. Whatever the copy falls short of flows in the diode XMcd, and XMca mirrors it out of n1. Stage 1 can therefore raise n1 only while stage 3 carries more than its share. Between 0.1 and 5 mA XMd2 carries 0.74 to 8 uA at rest, so the clamp stays off there. The share comes from the bias unit, whose res_high_po tracks XR3.

Three cuts failed first.

- The first steered a one-unit tail out of n1 through a pair driven by a current comparator. It acted as a switch. After the release at ff_hot, 85 C, 1.62 V it pulled n1 24 mV down in 0.1 us, and n1 then wound back up. A second ring followed, with a dip of 53.2 mV (extracted leaves).
- A sense device of twice XMd2's size added about 35 fF of gate to n2, and the margin at ss_res_low, 5 mA, -40 C, 1.62 V fell to 44.8 degrees (extracted leaves). XMsn now has XMd2's aspect at a quarter of its gate area.
- A steal of four times the shortfall made the clamp's own loop (n1, XM2, n2, XMsn, x, XMca) fast enough to ring with n2's slow pole at light load. At no load and 85 C on fast devices it held a limit cycle at about 3.5 MHz, with 140 to 155 mV on the gate and VOUT near 1.27 V. A steal equal to the shortfall, with a slightly larger share, has no limit cycle at 0, 5, 10 or 20 uA.

| Cut | Release dip, schematic (mV) | Release dip, extracted leaves (mV) | VOUT at no load, ff_res_high, 85 C, 1.98 V |
|---|---|---|---|
| none | 10.9 to 89.8 | up to 102.3 | 1.212 V |
| comparator and steered tail | 2.4 to 34.5 | 7.6 to 53.2 | 1.229 V |
| steal of four times the shortfall, sense twice XMd2 | 6.8 to 28.3 | 5.3 to 33.0 | 1.229 V, limit cycle |
| steal of four times the shortfall, sense at a quarter of the gate area | 11.1 to 32.7 | 9.5 to 32.3 | 1.27 V average, limit cycle |
| steal equal to the shortfall, share from W 1, L 12 (kept) | 11.3 to 44.3 | 1.5 to 34.1 | 1.244 V |

The figures come from `signoff sim signoff/ldo.toml loadstep` at every corner with its supply and temperature sweeps, on the cells of this change, with the divider as drawn before its tap switches. VOUT at no load comes from a 40 us run after a load step, on the schematic.

At no load and 85 C the pass device needs its gate within a few tens of mV of vin. The clamp then holds stage 3 at its share, 2 to 5 uA through XR3, and VOUT rests high: 1.244 V at ff_res_high, 1.98 V, against 1.212 V without the clamp. No locked row is taken at no load. The notch rows at 0 uA see this offset (note on notches at no load and at 10 uA).

The row is taken at -40 and 85 C. Between them the dip is larger, and there the clamp does not act: at tt, 27 C stage 3 never falls under its share (n2 stays above 0.59 V against 0.67 V at rest), and the dip is the main path's ordinary lag after n1 has wound about 10 mV. At tt, 1.62 V it is 38.9, 52.1, 47.2 and about 24 mV at 0, 27, 50 and 85 C (schematic), and 65.0 mV at tt, 1.8 V, 27 C on the extracted leaves (`signoff sim signoff/ldo.toml loadstep --corner tt --at vdd=1.8 --at temp=27`), against 51.0 mV at tt, 1.62 V, 27 C without the clamp (schematic). A larger share (a bias unit at three times its length) brings 27 C to 43.8 mV on the schematic and raises VOUT at no load. A cure for the middle temperatures needs the share to follow stage 3's light-load current over temperature (review row 54) and is left open.
