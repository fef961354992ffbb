* stability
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
X1 vin 0 vref vout fbtap fbin sel21 sel22 sel23 sel24 ldo_open
Rload vout 0 {1.2/iload}

* INJECTION
* Tian's method needs both runs, because the divider's source resistance into the amplifier input
* loads the break.
Vinj fbin fbtap dc 0 ac 0
Iinj 0 fbtap dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(fbtap) v(fbin) i(vinj)

* SERIES VOLTAGE
alter Vinj acmag = 1
destroy all
ac dec 50 0.1 1g
wrdata stability_voltage.txt v(fbtap) v(fbin) i(vinj)

* SHUNT CURRENT
alter Vinj acmag = 0
alter Iinj acmag = 1
destroy all
ac dec 50 0.1 1g
wrdata stability_current.txt v(fbtap) v(fbin) i(vinj)
.endc
.end
