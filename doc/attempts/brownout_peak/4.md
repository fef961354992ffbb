# Brown-out peak, attempt 4: soft-start, dropout flag and n1 ceiling

The soft-start, the dropout flag and the n1 ceiling went in. Kept for their own rows. In the dip to 1.25 V VOUT sits at 1.18 V and 10 mV of error winds n1 down 170 mV without reaching the floor, so the flag does not set. When the supply returns, the ff2 and ff3 tails have no headroom while vin climbs with fb high (XMtf2 gives 7 of its 17 uA at VIN = 1.47 V), and n2 stays high until stage 1 has recharged n1.

| Corner | Peak (mV) |
|---|---|
| ss_res_low, 1.98 V, 85 C | 241.4 |
| every other corner and sweep point | met |

Run: `signoff sim signoff/ldo.toml brownout --schematic` on the cells of that change.
