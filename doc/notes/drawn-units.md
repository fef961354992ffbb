# Extracted core drew 15% less current than the schematic

In a sweep script kept outside the project, the first extraction of ldo_core gave a quiescent current of 126.8 uA at tt against 162.8 uA on the schematic, and 20 to 40 mV more undershoot. Two things differed, and LVS passed on both, because it merges parallel devices and does not compare resistor bodies:

- The schematic had single wide devices (the bias XM2 at W = 48 um, XMpd and XMpo at 96 um, XM2 of stage 2 at 40 um) that the layout draws as units of 1.5 to 8 um. Narrow-width effects move the units' threshold, and the bias tail voltage fell from 61.9 to 52.9 mV.
- XR1 and XR3 were drawn as four and two segments in series, and each segment adds its own end resistance.

Fix: every device in cells/ is now written as the drawn unit with m= (for example XM2 of stage 2 as W = 5 um, m = 8), and both resistors are drawn in one piece. The bias resistor was then shortened to L = 27 um to bring the unit back to about 1 uA at tt. The schematic and the extracted core now agree on quiescent current (153.6 uA at tt in a schematic and an extracted run of a sweep script kept outside the project, before the stage 1 change of the note on PSRR; the sign-off run at ac1109d reads 153.8 uA).

The wiring capacitance of the drawn core still costs about 10 mV of undershoot and 5 degrees of margin at the fast, high-sheet corner. Most of it sits on n2 (95 fF) and n1 (83 fF), whose tracks cross several rows.
