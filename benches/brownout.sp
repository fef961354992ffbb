* brownout
.include ../cells/ldo.spice
.include ../cells/ldo_core.spice

* SUPPLY AND REFERENCE
* The supply dips from {vdd} to 1.25 V in 1 us, stays there 10 us, and is back at {vdd} at 17 us.
* It then dips to 1.0 V from 22 to 23 us, stays there to 33 us, and is back at {vdd} at 34 us.
* The run goes on to 60 us because the soft-start can take about 20 us to bring VOUT back
* after the bias has stopped in the deep dip.
Vsup src 0 PWL(0 {vdd} 5u {vdd} 6u 1.25 16u 1.25 17u {vdd} 22u {vdd} 23u 1.0 33u 1.0 34u {vdd})
Rsup src vin 0.1
Vref refsrc 0 0.6
Rref refsrc vref 10k

* TAP SELECTS, ALL LOW FOR TAP 20
Vsel21 sel21 0 0
Vsel22 sel22 0 0
Vsel23 sel23 0 0
Vsel24 sel24 0 0

* REGULATOR AND LOAD
* The load sinks exactly 5 mA above 0.3 V and fades to zero below about 0.1 V. An ideal 5 mA
* source would pull VOUT to about -3 V once the regulator lets go at 1.0 V, which no core does.
X1 vin 0 vref vout sel21 sel22 sel23 sel24 ldo
Bload vout 0 I = 5m*tanh(max(v(vout), 0)/25m)

.control
set wr_singlescale
set wr_vecnames
save v(src) v(vout)
tran 10n 60u
wrdata brownout.txt v(src) v(vout)
.endc
.end
