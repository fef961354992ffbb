* accuracy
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
Iload vout 0 100u

* Every operating point writes its own table after destroy all, so that one that fails leaves
* its table missing rather than the previous load's result.
.control
set wr_singlescale
set wr_vecnames
save v(vout)
destroy all
op
wrdata accuracy_100u.txt v(vout)

alter Iload dc = 1m
destroy all
op
wrdata accuracy_1m.txt v(vout)

alter Iload dc = 5m
destroy all
op
wrdata accuracy_5m.txt v(vout)
.endc
.end
