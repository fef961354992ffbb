# Settling after the dip to 1.0 V, attempt 3: undervoltage re-arm

An undervoltage detector (XMuv, an lvt pfet gated by vref, against XMus) discharges the ramp node below 1.04 to 1.2 V of VIN, so the dip to 1.0 V re-arms the soft-start at every corner and the dip to 1.25 V never does. Kept. The return from 1.0 V is a soft-start, so it cannot settle within 2 us.

| Figure | First cut of the soft-start | Ramp current from vref over XRr |
|---|---|---|
| peak after the 1.0 V dip (mV) | at most 12.5 | at most 11.6 |
| settling after the supply is back (us) | 5.5 to 12.9 | 7.6 to 12.8 |
| VOUT within 1.164 to 1.236 V after the supply is back (us) | | 7.6 to 12.0 |

Runs: `signoff sim signoff/ldo.toml brownout --schematic` over every corner, supply and temperature, on the cells of each change. The row would need a bias that runs at 1.0 V, which means lvt units throughout the amplifier.
