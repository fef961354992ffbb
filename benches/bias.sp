* bias
.include ../cells/ldo_bias.spice

* SUPPLY
* The supply ramps over 10 ms from zero, so that only the start-up branch, not
* the ramp through device capacitance, can bring the bias out of its zero state.
Vsupply source 0 dc {vdd} pwl(0 0 10m {vdd})
Rsupply source vin 0.1
Vcell vin cellvin 0
X1 cellvin 0 pbias nbias ldo_bias

* MIRROR UNITS
XP pdrain pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rp pdrain psense 600k
Vp psense 0 0
XN ndrain nbias 0 0 sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Rn nsense ndrain 600k
Vn vin nsense 0

* AMPLIFIER GATE LOAD
XLP vin pbias vin vin sky130_fd_pr__pfet_01v8 W=120 L=2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XLN 0 nbias 0 0 sky130_fd_pr__nfet_01v8 W=120 L=2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

.control
set num_threads=1

* OPERATING POINT
* Printed as text only. A dead bias here means the operating point fell back to
* a transient and is not to be trusted.
op
let op_ibias = i(Vp)*1e6
let op_inbias = i(Vn)*1e6
let op_supply = i(Vcell)*1e6
let op_vin = v(vin)
echo "operating point at $&op_vin V: pbias unit $&op_ibias uA, nbias unit $&op_inbias uA, cell $&op_supply uA"

* SLOW RAMP FROM ZERO
save i(Vp) i(Vn) i(Vcell)
tran 2u 12m uic
let ibias = i(Vp)*1e6
let inbias = i(Vn)*1e6
let supply = i(Vcell)*1e6

* FIGURES
* Every result starts at an impossible value, because a failed meas keeps the
* old one, and a figure is printed only when its meas has replaced it.
let ibias_ua = -1e30
let inbias_ua = -1e30
let supply_ua = -1e30
meas tran ibias_ua avg ibias from=11.5m to=12m
meas tran inbias_ua avg inbias from=11.5m to=12m
meas tran supply_ua avg supply from=11.5m to=12m
if ibias_ua gt -1e29
  echo "ibias_ua = $&ibias_ua"
end
if inbias_ua gt -1e29
  echo "inbias_ua = $&inbias_ua"
end
if supply_ua gt -1e29
  echo "supply_ua = $&supply_ua"
end

* Start-up time is the last instant the unit current sat below 90% of its
* final value, taken only for a bias that ran up to half its nominal 1 uA.
if ibias_ua gt 0.5
  let below = ibias lt 0.9*ibias_ua
  let startup_ms = vecmax(time*below)*1e3
  echo "startup_ms = $&startup_ms"
end
.endc
.end
