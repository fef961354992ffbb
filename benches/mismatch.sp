* mismatch
.include ../cells/ldo.spice
.include ../cells/ldo_open.spice
.include ../cells/ldo_core.spice

* SUPPLY AND REFERENCE
Vsup src 0 {vdd}
Rsup src vin 0.1
Vref refsrc 0 0.6
Rref refsrc vref 10k

* TAP SELECTS, ALL LOW FOR TAP 20
Vsel21 sel21 0 0
Vsel22 sel22 0 0
Vsel23 sel23 0 0
Vsel24 sel24 0 0

* REGULATOR, LOOP BROKEN AT THE DIVIDER TAP
* One instance serves every analysis, so that all of them see the same mismatch draw.
X1 vin 0 vref vout fbtap fbin sel21 sel22 sel23 sel24 ldo_open
Vinj fbin fbtap dc 0 ac 0
Iinj 0 fbtap dc 0 ac 0

* LOADS
* The current load serves the accuracy points and the resistor the loop gain, each idle in the other.
Iload vout 0 100u
Rload vout 0 1e12

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vref) v(fbtap) v(fbin) i(vinj)

* ACCURACY
destroy all
op
wrdata mismatch_accuracy_100u.txt v(vout) v(vref) v(fbtap)
alter Iload dc = 5m
destroy all
op
wrdata mismatch_accuracy_5m.txt v(vout) v(vref) v(fbtap)
alter Iload dc = 0

* LOOP GAIN, 0.1 MA
alter Rload = 12k
alter Vinj acmag = 1
alter Iinj acmag = 0
destroy all
ac dec 50 0.1 1g
wrdata mismatch_voltage_100u.txt v(fbtap) v(fbin) i(vinj)
alter Vinj acmag = 0
alter Iinj acmag = 1
destroy all
ac dec 50 0.1 1g
wrdata mismatch_current_100u.txt v(fbtap) v(fbin) i(vinj)

* LOOP GAIN, 1 MA
alter Rload = 1.2k
alter Vinj acmag = 1
alter Iinj acmag = 0
destroy all
ac dec 50 0.1 1g
wrdata mismatch_voltage_1m.txt v(fbtap) v(fbin) i(vinj)
alter Vinj acmag = 0
alter Iinj acmag = 1
destroy all
ac dec 50 0.1 1g
wrdata mismatch_current_1m.txt v(fbtap) v(fbin) i(vinj)

* LOOP GAIN, 5 MA
alter Rload = 240
alter Vinj acmag = 1
alter Iinj acmag = 0
destroy all
ac dec 50 0.1 1g
wrdata mismatch_voltage_5m.txt v(fbtap) v(fbin) i(vinj)
alter Vinj acmag = 0
alter Iinj acmag = 1
destroy all
ac dec 50 0.1 1g
wrdata mismatch_current_5m.txt v(fbtap) v(fbin) i(vinj)
.endc
.end
