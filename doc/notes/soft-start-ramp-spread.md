# Spread of the soft-start ramp

The first ramp of vrs was set by a bias current into a MOS capacitor, so it scaled with 1 / unit current. The unit itself spans 0.72 to 1.44 uA over the corners and both temperature ends (its own row, bias_slow_start), which is the whole 2:1 of the 5 to 10 us window before any other spread. The current source and the follower add a temperature slope of their own, so every corner ramps fastest hot.

| Attempt | Ramp source | Ramp over corners, supplies and temperatures (us) |
|---|---|---|
| 1 | 1/8 unit (W 1, L 16) into 1.2 pF | 3.3 to 10.4 |
| 2 | 1/2 unit at the unit length (W 1, L 4) into 6 pF (kept until attempt 4) | 3.8 to 10.2 |
| 3 | 1/4 unit (W 1, L 8) into 3.4 pF | 4.3 to 13.6 |

Figures from `signoff sim` of the first softstart bench (ldo_core alone, fb following vrs through a controlled source, the gate held by an ideal source) at tt, ss_cold, ff_hot, ff_res_high and ss_res_low, 1.62 and 1.98 V, -40 and 85 C, schematic, on the cells of each change. No source current from the bias can fit the window at every corner; one with a weaker temperature slope than the unit (a share set by a resistor) would be needed.

## Ramp current from vref

The softstart bench now runs the whole regulator from a 1 us supply ramp with a 1.2 kOhm load, and probes vrs inside ldo_core. There the kept attempt 2 ramps in 3.76 to 10.2 us (schematic, every corner and sweep point).

Attempt 4 sets the ramp current with vref across a res_high_po, whose sheet spreads about 14% either way and barely moves with temperature:
- A quarter-unit OTA (XMvt, the lvt pair XMva and XMvb, the mirror XMla and XMlb) drives XMvp so that x sits at vref across XRr (W 0.69, L 390, about 184 kOhm).
- XMvo, an eighth of XMvp, carries 0.41 uA at tt into r in place of XMss.
- XMvs pulls the OTA output up to about 0.3 V under vin once ramping falls, which turns XMvp and XMvo off, and XMrf takes r the rest of the way to vin. No copy current flows after the ramp, and x rests at vss. A first cut opened XRr at its foot instead, and x was then left floating: the OTA output's step to the rail coupled it through XMvp's gate-drain capacitance to 0.2 V over vin, where it stayed (schematic, ff_hot and ss_cold at both supply and temperature ends).

| Attempt | Ramp source | Ramp over corners, supplies and temperatures (us) |
|---|---|---|
| 4 | vref over XRr, an eighth into 6 pF (kept) | 5.62 to 9.23 |

The ramp is slowest at ff_res_high, 1.62 V, -40 C and fastest at ss_res_low, 1.98 V, 85 C. With the ramp current from vref the power-up peaks are at most 1.2194 V (10 us ramp) and 1.2191 V (1 us ramp), start-up takes at most 11.0 us (10 us ramp) and 12.0 us (1 us ramp), the 10 ms ramp still comes up, and quiescent current at tt is 161.3 uA. The vrs error at 85 C is under 0.01 uV. Figures from `signoff sim signoff/ldo.toml softstart powerup powerup_fast powerup_slow brownout iq --schematic` on the cells of this change. With the devices drawn in the core (XRr as 15 series units of l 26), the ramp on the extracted leaves spans 5.99 to 9.48 us, and softstart_ramp is met (`signoff sim signoff/ldo.toml softstart powerup powerup_fast brownout` on the cells of this change). The 1 us power-up peak there is at most 1.2445 V and the start-up at most 14.4 us.

The row is judged without mismatch. Five mismatch samples at the fastest point ramp in 5.22 to 5.84 us (sigma 0.23 us, `signoff sim signoff/ldo.toml softstart --schematic --corner ss_res_low --at vdd=1.98 --at temp=85 --samples 5`), so a part at that corner can fall a little under 5 us.
