# Brown-out to 1.0 V

Every amplifier current is a multiple of the bias unit, whose pfet_01v8 devices need 1.15 to 1.26 V of VSG. The unit falls to half at VIN = 1.08 V (ff, high-sheet, 85 C) to 1.27 V (ss, low-sheet, -40 C). At 1.0 V the amplifier cannot hold the gate down, VOUT collapses at tt and ss, and with fb near zero the PMOS input pairs are cut off.

The first runs of the 1.0 V dip (5 mA, 10 us, back in 1 us) showed two faults:
- The dead detector, a copy of the bias start-up sense, never asserted: nbias stays near 0.49 V at 1.0 V, so its pull-up sees only 0.5 V of VSG. Nothing re-armed the ramp, and VOUT came back with the old power-up overshoot, 377 mV at ss_cold.
- vrs floated up to 1.23 V during the return, because r had been discharged through XMss's drain junction to about vin and XMsw was near its threshold.

Fix: an undervoltage detector (XMuv, an lvt pfet gated by vref, against XMus) discharges r below 1.04 to 1.2 V of VIN, so the 1.0 V dip re-arms the soft-start at every corner and the 1.25 V dip never does. The return from 1.0 V is then a soft-start: the peak is at most 12.5 mV, and VOUT settles 5.5 to 12.9 us after the supply is back (schematic, `signoff sim signoff/ldo.toml brownout --schematic` on the cells of this change).

The settling row (2 us) is out of reach while the bias cannot run at 1.0 V. Three attempts are recorded:

| Attempt | Change | Peak (mV) | Settling (us) |
|---|---|---|---|
| 1 | no re-arm; the dropout flag pulled vrs down to fb | 208 to 269 at 85 C | 1.4 at ff_hot, but the flag chattered 15 to 175 times on the 10 ms ramp and pulled VOUT to 0 at 1.25 V, ss_res_low |
| 2 | re-arm on the dead detector only | 377 at ss_cold | not re-armed |
| 3 | undervoltage re-arm at every corner (kept) | at most 12.5 | 5.5 to 12.9 |

Meeting it needs a bias that runs at 1.0 V, which means lvt units throughout the amplifier. The row stays in signoff/pending, now as out of reach with the three records of the attempts above.

What the domain needs after such a dip is a new power-up, so the row brownout_deep_restart holds VOUT back within 1.164 to 1.236 V at most 20 us after the supply is back, at every corner with the supply and temperature sweeps. With the ramp current from vref (note on the soft-start ramp spread) VOUT is back in that band 7.6 to 12.0 us after the supply, settles to 12 mV in 7.6 to 12.8 us, and peaks at most 11.6 mV over its level before the dip (schematic, `signoff sim signoff/ldo.toml brownout --schematic -j 2` on the cells of that change).
