# PSRR fell under 40 dB at the kept crossing

The first whole sign-off run on the extracted core read 37.4 dB of PSRR at ff with high-sheet poly, 1.62 V and -40 C (5 mA, 10 kHz). Every other point was at 47 dB or more.

There the bias unit is at its smallest (0.69 uA) and the pass device needs its lowest gate, so n1 sits lowest and XM2 carries little current. Two things took loop gain at 10 kHz. The n1 floor's follower (then W = 1 um, L = 1 um) already conducted near that n1 and cost about 4 dB, and stage 1 at a third of a unit left GBW1 too low for the rest.

Fix: XMcl went to L = 4 um, so it stays under 1 nA in regulation and conducts only in dropout, and XMt1 to L = 4 um, half a unit, which raises GBW1 by half. The worst PSRR is now 43.4 dB at the same point (sign-off run at ac1109d, extracted core), with the margin at 0.1 mA unchanged in the stability rows. The lower floor costs some brown-out recovery. The peak at ss_cold, 1.98 V and 85 C is 192.3 mV in the same run, against 178 mV before (`signoff sim signoff/ldo.toml brownout`).
