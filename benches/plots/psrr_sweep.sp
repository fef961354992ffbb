* psrr_sweep
.include ../../cells/ldo.spice
.include ../../cells/ldo_core.spice

* SUPPLY AND REFERENCE
Vsup src 0 dc {vdd} ac 1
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
Rload vout 0 240

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)
ac dec 20 100 10meg
wrdata psrr_sweep.txt v(vin) v(vout)
meas ac vout_10k find vm(vout) at=10k
let psrr_10k_db = -20 * log10(vout_10k)
print psrr_10k_db
.endc
.end
