.subckt ldo_softstart vin vss vref pbias nbias timer vrs dropout

* UNDERVOLTAGE
XMuv uv vref vin vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMus uv vref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMup low uv vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMun low uv vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrl r low vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEAD DETECTOR
XMdp dead nbias vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdn dead nbias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RAMP
XMss r pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCr vss r vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 m=7 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrs r dead vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWITCH
XMsw vref r vrs vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhd vrs hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HOLD
XMhp hold r vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhn hold r vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAMPING
XMrp ramping r vin vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrn ramping nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvr vrs ramping vk vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvk vk nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FLAG TIMER
XMtk timer nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtc timer d1 tc vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtl tc nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCt vss timer vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa1p d1 timer vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa1n d1 timer vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa2p dropout d1 vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa2n dropout d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
