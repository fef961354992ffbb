* powerup_fast
.include ../cells/ldo.spice
.include ../cells/ldo_core.spice

* SUPPLY AND REFERENCE
Vsup src 0 PWL(0 0 1u {vdd})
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
Rload vout 0 1.2k

.control
set wr_singlescale
set wr_vecnames
save v(src) v(vout)
tran 20n 60u
wrdata powerup_fast.txt v(src) v(vout)
.endc
.end
