* loadstep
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
Iload vout 0 PWL(0 100u 2u 100u 2.1u 5m 7u 5m 7.1u 100u)

* TIME STEP
* These trapezoid trains only place a breakpoint every nanosecond for 500 ns after each edge,
* which holds the step to 1 ns there and leaves the rest of the run to the default 10 ns.
* Their width must not be zero, because a zero width means the whole run.
Vstep1 step1 0 PULSE(0 1 2u 1n 1n 1n 3n 167)
Vstep2 step2 0 PULSE(0 1 7u 1n 1n 1n 3n 167)

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 10n 12u
wrdata loadstep.txt v(vout)
.endc
.end
