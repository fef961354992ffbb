# Load step lost its speed at 1.62 V

At 1.62 V the first circuit's undershoot (`signoff sim tools/crossings.toml loadstep`, schematic) was 150 to 170 mV at tt, ss_cold and ff_hot, against 100 to 123 mV at 1.98 V. The crossover at 1 mA fell from 13 to 21 MHz at 1.98 V to 7 to 11 MHz at 1.62 V (ff_hot and ff with high-sheet poly, schematic).

The cause was the gate-load replica. At 1.62 V and 1 mA the pass device sits at a VSD of 0.42 V, and DIBL at L = 0.15 um makes it ask for about 64 mV more VSG than at 1.98 V. The replica is a diode at VSD = VSG, so it saw the extra VSG but none of the lower VSD, and its current rose 2.8 times (25.6 against 9.2 uA at ff, high-sheet poly, -40 C). The effective ratio N fell from 109 to 39, the gate resistance with it, and so did the ff3 gain.

Fix: XMrc, a pfet_01v8_lvt with its gate at vref, now takes the replica's drain. At low supply it saturates and holds the replica's drain about one VSG above vref, so the replica sees a VSD near the pass device's. At 1.98 V the gate sits above that level and XMrc is a closed switch, which leaves the diode replica of the first circuit. In a schematic sweep script kept outside the project, the cascode alone cut the 1.62 V undershoot at the fast, high-sheet crossing from 224 to 104 mV at -40 C, and it cost margin at fast, cold corners. The replica was then resized (7.5 um in two units) together with the other changes in the note on the load-step spread.
