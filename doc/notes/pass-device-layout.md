# Pass device layout

The pass device is drawn as four generated rows of 32 fingers (W = 5 um, L = 0.15 um), each turned a quarter turn so that its fingers run left to right. In every row the drain strips are joined on a metal2 stripe along the left half of the row and the source strips on a stripe along the right half. The source stripe rises by via2 into a metal3 strip that runs straight up into the vin bar. The drain stripe rises by via2 and via3 into one metal4 plate over the array, which runs right into the vout bar. The gate pads along both edges of each row carry a metal1 bar doubled on metal2, fed from spines along the bottom and top edges. Both spines join the gate bar on the left edge. An n-tap column stands on both sides of every row, so no p+ finger is more than 3.7 um from a tap.

## Interface

The cell is 32.225 um wide and 21.6 um high, with its origin at the lower-left corner.

| Port | Layer | Bar (um) |
|---|---|---|
| vin | metal3 | x 0 to 32.225, y 18.6 to 21.6 |
| gate | metal2 | x 0 to 1.5, y 0 to 21.6 |
| vout | metal4 | x 29.225 to 32.225, y 0 to 21.6 |

The n-well (at vin) spans x 1.575 to 31.875 and y 1.75 to 18.5. Metal1 to metal4 are used over the whole array, so a route over the cell must use metal5.

## Electromigration

The straps are sized for 5 mA by the kit's technology LEF (sky130_fd_sc_hd, nominal), DCCURRENTDENSITY of each layer, whose figures hold at Tj = 90 C. Cut counts were taken from build/layout/ldo_pass.gds.

| Strap | Size | Current | Limit |
|---|---|---|---|
| Metal1 finger strip | 0.23 um | 78 uA | 0.64 mA |
| Via1 | 384 drain and 408 source cuts, 6 a strip | 5 mA | 111 mA (drain) |
| Metal2 stripe | 2.25 um | 1.25 mA | 6.3 mA |
| Via2 | 312 drain and 780 source cuts | 5 mA | 150 mA (drain) |
| Metal3 source strip | 4.07 um or more | 1.25 mA | 27.7 mA |
| Via3 | 312 drain cuts | 5 mA | 150 mA |
| Metal4 plate | 16.25 um | 5 mA | 110 mA |
| vin and vout bars | 3.0 um | 5 mA | 20.4 mA |

## Strap resistance

We give the resistance from the port bar to the farthest finger as the voltage drop there, with 5 mA spread evenly over the 128 fingers, divided by 5 mA. Hand figures from the drawn geometry with the LEF's sheet and cut resistances:

| Part | Source (ohm) | Drain (ohm) |
|---|---|---|
| Via1 | 0.011 | 0.012 |
| Via2 | 0.004 | 0.011 |
| Via3 | | 0.011 |
| Metal2 and metal3 within a row | 0.023 | 0.003 |
| Metal4 plate to the bar's edge | | 0.038 |
| Total to the bar | 0.04 | 0.075 |

The extracted RC netlist of the sign-off run (work tree at d844ad4) gives 0.095 ohm for the source and 0.102 ohm for the drain, taken from Magic's single node for each port to the node over the farthest strip's contacts. That includes the path along the bar to where Magic puts the port, and the mcon and local interconnect of the strips.

The gate line is at most 3.5 ohm along either spine to the middle of the farthest row, and 1.8 ohm with both spines in parallel. At this finger pitch the generator contacts each finger at one end only, so the poly itself adds about 1.6 kohm end to end.

## Diffusion contacts

Magic extracts 585 ohm for each p+ diffusion contact, and about 47 ohm for a 5 um strip with its 14 contacts and local interconnect. Over the array that is about 0.7 ohm on each of source and drain, far more than the straps. At the dropout point the sign-off run reads 17.8 mA at tt, and `signoff sim` on the schematic reads 20.9 mA. The schematic written as 128 separate 5 um devices gave the same 20.9 mA in a scratch run, so the difference is wiring and contacts. In a sweep kept outside the project, the drain-source voltage at 5 mA with the gate at vss was 61 mV at ss_cold on the extracted cell and 52 mV on the schematic. The top-level dropout rows should therefore be run on the extracted cell.
