.subckt ldo_softstart vin vss vref pbias nbias timer vrs dropout

* UNDERVOLTAGE
* XMuv needs vref plus its own threshold on vin, about 1.04 V hot and fast to 1.2 V cold and
* slow, so a dip to 1.0 V re-arms the ramp and one to 1.25 V never does. XMus grows with
* temperature and holds the trip point up at 85 C.
XMuv uv vref vin vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, so the trip point sits at its threshold
XMus uv vref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ subthreshold at 0.6 V, under 1 uA
XMup low uv vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMun low uv vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrl r low vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 6 pF in well under a microsecond

* DEAD DETECTOR
* The same pair as the bias start-up sense: dead is high only while nbias is at zero.
XMdp dead nbias vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdn dead nbias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RAMP
XCr vss r vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 m=7 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 6 pF, about 7 us for the 0.6 V of the ramp at tt
XMrs r dead vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrf r ramping vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ takes r the rest of the way to vin

* RAMP CURRENT
* XMvp holds vref across XRr, and XMvo carries an eighth of that current into r. A share of
* the bias unit would follow its 2:1 spread over corners and temperature. XMvs turns both
* off once the ramp is over, so the copy draws no quiescent current, and x falls to vss.
XMvt cv pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter unit
XMva g vref cv vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvb dx x cv vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMla dx dx vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlb g dx vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvp x g vin vin sky130_fd_pr__pfet_01v8 W=2 L=4 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvo r g vin vin sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRr x vss vss sky130_fd_pr__res_high_po_0p69 L=390 $ about 184 kOhm, 3.3 uA at tt
XMvs g ramping vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SWITCH
* XMsw follows r down by its threshold during the ramp and is a closed switch once r has
* reached vin, so vrs then equals vref with no current through the reference source.
XMsw vref r vrs vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so vrs stays low-impedance near its threshold
XMhd vrs hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off leakage well under 1 nA at 85 C

* HOLD
* vrs is held at vss until r has passed the follower's threshold, not only until the bias
* runs: released earlier, the input pairs' gate capacitance lifts the floating vrs with VOUT.
XMhp hold r vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhn hold r vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same flavour as XMsw, so both turn on together

* RAMPING
* A small sink keeps vrs driven both ways while XMsw is a follower. It turns off once r is
* within an lvt threshold of vin, which leaves no DC current in the reference.
XMrp ramping r vin vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrn ramping nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvr vrs ramping vk vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvk vk nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a seventh of a unit, above the pairs' coupling current

* FLAG TIMER
* timer is charged by a quarter of the n1 floor's clamp current and drained by XMtk, plus
* XMtl while the flag is clear. It sets after about 2 us of more than 40% of the stage 1
* tail and clears when the clamp falls under a tenth of it.
XMtk timer nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a seventieth of a unit
XMtc timer d1 tc vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtl tc nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the hysteresis
XCt vss timer vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.13 pF, longer than a load-step recovery
XMa1p d1 timer vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, to limit the crossover current
XMa1n d1 timer vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa2p dropout d1 vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa2n dropout d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
