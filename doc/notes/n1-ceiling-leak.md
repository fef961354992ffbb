# n1 ceiling leaked into the main path

The first n1 ceiling sat about 150 mV over n1's working level, as planned. At 85 C the lvt clamp XMhl still carried 11 to 19 nA there, and stage 1 has only a few uS of transconductance, so VOUT moved by 8 to 16 mV at 1.98 V: the accuracy error went from 0.23% to 1.58% at ff_res_high, 85 C, and PSRR at ff_res_high, -40 C, 1.62 V fell from 40.9 to 36.2 dB (schematic, `signoff sim signoff/ldo.toml accuracy psrr --schematic`).

A clamp that must carry the 0.5 uA stage 1 tail and leak under a few nA needs about 2.5 decades between its knee and n1's working level, and the lvt device's slope is near 120 mV a decade at 85 C. So the ceiling now sits 300 to 400 mV over the working level: XMhr is narrower, which lifts hr, and XMhl is twice as long. Its leak is 2.8 nA at ff_res_high, 85 C, 1.98 V, and the accuracy and PSRR rows are back (0.23% and 42.6 dB, same command on the cells of this change). Without the ceiling n1 winds 500 to 900 mV up when fb is held 150 mV over vrs; with it, 300 to 400 mV.

The ceiling does not mend the ring after a load release, because n1 rises only 17 mV there (see the note on the release dip).

The integrator clamp made the ceiling useless, and the ceiling has been removed. The clamp steals from n1 before n1 can rise far enough to turn stage 3 off, which was the only rise that harmed the loop. Without the ceiling's leak the accuracy row went from 0.235% to 0.127% on the extracted leaves, and PSRR from 43.1 to 44.1 dB (`signoff sim signoff/ldo.toml accuracy psrr` with the clamp in). The power-up and brown-out peaks did not move.
