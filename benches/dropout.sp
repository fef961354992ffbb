* dropout
.include ../cells/ldo.spice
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

* REGULATOR AND LOAD
X1 vin 0 vref vout sel21 sel22 sel23 sel24 ldo
Iload vout 0 5m

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
* On the extracted leaves almost every point falls back to gmin stepping, up to 0.7 s a point.
* Steps of 10 mV moved the figure by 0.17 mV at ss_cold, -40 C and by nothing at ff_hot, 85 C,
* against steps of 5 mV.
dc Vsup 1.8 1.2 -10m
wrdata dropout.txt v(vin) v(vout)
.endc
.end
