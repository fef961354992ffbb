.subckt ldo_erramp vin vss vref vrs fb gate pbias nbias timer

* STAGE 1
* Starved on purpose: half a unit into the gate of XM2 keeps the lag zero
* of the main path well below the light-load crossover.
XMt1 cs1 pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a bias unit, for 40 dB of PSRR at 1.62 V and -40 C
XMi1a n1d fb cs1 cs1 sky130_fd_pr__pfet_01v8_lvt W=2 L=8 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 um2 for offset, weak inversion
XMi1b n1 vrs cs1 cs1 sky130_fd_pr__pfet_01v8_lvt W=2 L=8 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl1a n1d n1d vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for gain and matching
XMl1b n1 n1d vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N1 FLOOR
* In dropout stage 1 winds n1 down to vss, and the main path then needs microseconds
* to let go of the gate when the supply returns. XMcl holds n1 100 to 150 mV under
* its working level instead: XMcr is XM2 at a few percent of its current, and XMcs
* lifts the follower's gate by its own gate voltage. XMck bounds the clamp current, and
* XMkd passes it so that XMkm can copy it out to the dropout flag.
XMck k pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, twice the stage 1 tail
XMcl kd vc n1 vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a thirty-second of XMcs, so it stays off in regulation
XMkd kd kd k vin sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and wide, so XMcl keeps its headroom at 1.25 V
XMkm timer kd k vin sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the clamp current, for the dropout flag
XMcv vc pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of a unit
XMcs vc vc cr vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcr cr cr vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XM2, so the floor tracks it

* INTEGRATOR CLAMP
* After a load release a few mV more on n1 let XM2 take all of XMp2's current, stage 3
* turned off, and ff3 alone had to sink the gate load. Stage 1 may now raise n1 only while
* stage 3 carries more than a share of its light-load current. XMsn copies XMd2 against the
* share from XMsp, and what the copy falls short of flows in XMcd, which XMca mirrors out of
* n1. The steal is proportional and leaves stage 1's tail and mirror running. A steal of four
* times the shortfall set up a limit cycle at no load and 85 C on fast devices.
XMsn x n2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ XMd2's aspect at a quarter of its gate area, which a 45 degree margin at ss_res_low needs
XMsp x pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.09 to 0.24 uA, a quarter of XMd2's 0.1 mA current or less
XMcd x x vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMca n1 x vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE 2
* n2 is held low-impedance by the diode XMd2, so the second main stage adds
* gain but no slow pole, and XM3 mirrors what is left of XMp2's current.
XMp2 n2 pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as many units as ff2, so ff2 can empty n2 after a brown-out
XM2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.7 pF on n1, sets GBW of stage 1
XMd2 n2 n2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FEED-FORWARD INTO N2
XMtf2 cs2 pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers up to 240 uA of stage 3
XMf2a f2d vrs cs2 cs2 sky130_fd_pr__pfet_01v8_lvt W=1.5 L=1 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow, for a wide linear range
XMf2b n2 fb cs2 cs2 sky130_fd_pr__pfet_01v8_lvt W=1.5 L=1 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMf2la f2d f2d vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf2lb n2 f2d vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE 3 AND GATE LOAD
* At 1.62 V the pass device sits at a VSD of 0.42 V, and DIBL makes it ask for more
* VSG than a diode replica at VSD = VSG expects, so the replica drew twice its share.
* XMrc, gated by vref, now takes the replica's drain. At low supply it saturates and
* holds rep about one VSG above vref, which leaves the replica a VSD near the pass
* device's. At high supply gate is above that level and XMrc is a closed switch.
XM3 gate n2 vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 times XMd2, sinks 240 uA in dropout
XR3 vin gate vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm, gate pole above 2 fc at light load
XMrep rep gate vin vin sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 m=2 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ drawn N = 85, for 45 degrees at ss and res low
XMrc gate vref rep vin sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt, so it stays on with its gate at vref

* FEED-FORWARD INTO GATE
XMtf3 cs3 pbias vin vin sky130_fd_pr__pfet_01v8 W=1 L=2 m=30 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 uA tail
XMf3a a3 fb cs3 cs3 sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.5 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ near strong inversion, for more current at the same gm
XMf3b b3 vrs cs3 cs3 sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.5 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMna a3 a3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnao gate a3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ B = 2
XMnb b3 b3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnbo pm b3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ B = 2
XMpd pm pm vin vin sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short and wide, mirror pole far above 5 fc
XMpo gate pm vin vin sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, saturated at VSD 0.14 V (ff_hot, no load)
.ends
