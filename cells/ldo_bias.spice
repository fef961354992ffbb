.subckt ldo_bias vin vss pbias nbias

* PMOS MIRROR
XM3a pbias pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four amplifier units, so pbias is the unit's own gate voltage
XM3b pbias pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3c pbias pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3d pbias pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4a nbias pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same four units as the diode side
XM4b nbias pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4c nbias pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4d nbias pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS PAIR
XM1a nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ near weak inversion, so the unit current rises with temperature
XM1b nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1c nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1d nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 pbias nbias tail vss sky130_fd_pr__nfet_01v8 W=3 L=2 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ beta ratio of 4 against XM1
XR1 tail vss vss sky130_fd_pr__res_high_po_0p69 L=27 $ about 13 kOhm, for 1.02 uA per unit at tt

* START-UP
* The pull-up gate sits on nbias, so that it is fully on while the bias is dead
* and fades to a leak once nbias comes up. The kick sinks current from pbias to
* vss, because a device from pbias into nbias clamps the two nodes together and
* holds the core off at low supply.
XS2 sense nbias vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, 0.25 uA at most once running
XS3 sense nbias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit sink, four times the pull-up or more
XS1 pbias sense vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, to hold the kick to a few uA
.ends
