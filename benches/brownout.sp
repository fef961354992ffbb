* brownout
.include ../cells/ldo.spice
.include ../cells/ldo_core.spice

* SUPPLY AND REFERENCE
* The supply dips from {vdd} to 1.25 V in 1 us, stays there 10 us, and is back at {vdd} at 17 us.
Vsup src 0 PWL(0 {vdd} 5u {vdd} 6u 1.25 16u 1.25 17u {vdd})
Rsup src vin 0.1
Vref refsrc 0 0.6
Rref refsrc vref 10k

* REGULATOR AND LOAD
X1 vin 0 vref vout ldo
Iload vout 0 5m

.control
set wr_singlescale
set wr_vecnames
save v(src) v(vout)
tran 10n 22u
wrdata brownout.txt v(src) v(vout)
.endc
.end
