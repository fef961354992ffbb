* notch
.include ../cells/ldo.spice
.include ../cells/ldo_core.spice

* SUPPLY AND REFERENCE
Vsup src 0 {vdd}
Rsup src vin 0.1
Vref refsrc 0 0.6
Rref refsrc vref 10k

* TAP SELECTS
* Tap 20 up to 2 us, then 21, 22, 23, 24, 23, 22, 21 and 20, each held 5 us. A select falls
* over the same 10 ns in which the next one rises, as the controller's one-hot selects do.
Vsel21 sel21 0 PWL(0 0 2u 0 2.01u {vdd} 7u {vdd} 7.01u 0 32u 0 32.01u {vdd} 37u {vdd} 37.01u 0)
Vsel22 sel22 0 PWL(0 0 7u 0 7.01u {vdd} 12u {vdd} 12.01u 0 27u 0 27.01u {vdd} 32u {vdd} 32.01u 0)
Vsel23 sel23 0 PWL(0 0 12u 0 12.01u {vdd} 17u {vdd} 17.01u 0 22u 0 22.01u {vdd} 27u {vdd} 27.01u 0)
Vsel24 sel24 0 PWL(0 0 17u 0 17.01u {vdd} 22u {vdd} 22.01u 0)

* REGULATOR AND LOAD
X1 vin 0 vref vout sel21 sel22 sel23 sel24 ldo
Iload vout 0 0

* One run a load, each from its own operating point at tap 20.
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(sel21) v(sel22) v(sel23) v(sel24)
tran 50n 42u
wrdata notch_0u.txt v(vout) v(sel21) v(sel22) v(sel23) v(sel24)
destroy all
alter Iload dc = 10u
tran 50n 42u
wrdata notch_10u.txt v(vout) v(sel21) v(sel22) v(sel23) v(sel24)
destroy all
alter Iload dc = 200u
tran 50n 42u
wrdata notch_200u.txt v(vout) v(sel21) v(sel22) v(sel23) v(sel24)
.endc
.end
