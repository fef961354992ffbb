* dropout
.include ../cells/ldo.spice
.include ../cells/ldo_core.spice

* SUPPLY AND REFERENCE
Vsup src 0 {vdd}
Rsup src vin 0.1
Vref refsrc 0 0.6
Rref refsrc vref 10k

* REGULATOR AND LOAD
X1 vin 0 vref vout ldo
Iload vout 0 5m

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
dc Vsup 1.8 1.2 -5m
wrdata dropout.txt v(vin) v(vout)
.endc
.end
