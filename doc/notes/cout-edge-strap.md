# An edge strap could not hold the output capacitor's series resistance

The output capacitor ldo_cout is 165 plates of cap_mim_m3_1 (30 x 30 um, 1.82 pF each) drawn by the kit's generator as one array of 15 columns and 11 rows, 508.7 x 359 um. The floorplan first joined the top plates along one edge of the array in a narrow strip. A metal4 strip 3 um wide and 365 um long is 5.7 Ohm at 0.047 Ohm/sq, against 0.5 Ohm from the farthest plate to the vout port, so no width that fits beside the array can meet it.

The generator's own joins do not help either. It ties the plates of a column with a metal4 strip 0.52 um wide over the gaps, and brings every bottom plate up to a second metal4 strip of the same width through via3. Neither joins one column to the next.

## Fix

The top plates are joined on a mesh over the array:

- The gap between plates of a column is filled with metal4 across the full width of the top contact (29.6 um), so each column is one metal4 strip.
- One metal5 stripe, 29.6 um wide, runs over each row from the vout bar to the last column, with a 10 x 10 um via4 field (36 cuts) at every crossing.
- The vout bar on the left edge is 12 um of metal4 with metal5 over it, and the first column's metal4 runs straight into it.

The bottom plates are merged into one metal3 sheet by filling the gaps between them. The sheet meets the 12 um metal3 vss bar along the bottom edge. The MIM rules allow this because the metal3 then surrounds every plate (capm.3, capm.11).

## Results

The hand figures come from a resistor grid of the mesh, with 0.047 Ohm/sq for metal3 and metal4, 0.0285 Ohm/sq for metal5 and 0.38 Ohm a via4 cut (the kit's Magic technology file, extract section).

| Path from the farthest plate (top right) | To the whole bar | To the middle of the bar |
|---|---|---|
| vout, metal4 columns and metal5 stripes | 0.091 Ohm | 0.11 Ohm |
| vss, metal3 sheet | 0.090 Ohm | 0.13 Ohm |

One metal5 stripe alone, without the metal4 columns, would be 0.49 Ohm, so the mesh is what gives the margin.

The sign-off run `signoff run signoff/ldo_cout.toml -j 2` passes (DRC in Magic and KLayout, LVS, extraction with wire resistance, 3032 resistors). Its bench drives vout against vss and reads the capacitance at 1 MHz and the real part of the impedance at 10 MHz:

| Corner | cout_pf | esr_ohm |
|---|---|---|
| tt | 314.9 | 0.0300 |
| ss_cold | 351.5 | 0.0300 |
| ff_hot | 280.2 | 0.0300 |
| ff_res_high | 351.5 | 0.0300 |
| ss_res_low | 280.2 | 0.0300 |

The series resistance is that of the whole array seen from its ports, so it sits well below the single-plate figures above. It does not move with the corner because Magic's wire resistance has no corner. Of the capacitance, 17.2 pF is wiring, mostly the metal4 fill and the bars over the metal3 sheet.
