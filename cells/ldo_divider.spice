.subckt ldo_divider vout fb vss vin sel21 sel22 sel23 sel24

* LOWER LEG
* Forty equal units, so that the taps 20 to 24 units above vss give 1.200, 1.143,
* 1.091, 1.043 and 1.000 V at vout.
XR1 t1 vss vss sky130_fd_pr__res_high_po w=0.69 l=5.5 $ 3.1 kOhm, 125 kOhm for the forty at tt
XR2 t2 t1 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR3 t3 t2 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR4 t4 t3 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR5 t5 t4 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR6 t6 t5 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR7 t7 t6 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR8 t8 t7 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR9 t9 t8 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR10 t10 t9 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR11 t11 t10 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR12 t12 t11 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR13 t13 t12 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR14 t14 t13 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR15 t15 t14 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR16 t16 t15 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR17 t17 t16 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR18 t18 t17 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR19 t19 t18 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR20 t20 t19 vss sky130_fd_pr__res_high_po w=0.69 l=5.5

* UPPER LEG
XR21 t21 t20 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR22 t22 t21 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR23 t23 t22 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR24 t24 t23 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR25 t25 t24 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR26 t26 t25 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR27 t27 t26 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR28 t28 t27 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR29 t29 t28 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR30 t30 t29 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR31 t31 t30 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR32 t32 t31 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR33 t33 t32 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR34 t34 t33 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR35 t35 t34 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR36 t36 t35 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR37 t37 t36 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR38 t38 t37 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR39 t39 t38 vss sky130_fd_pr__res_high_po w=0.69 l=5.5
XR40 vout t39 vss sky130_fd_pr__res_high_po w=0.69 l=5.5

* SELECT INPUTS
* The pins drive these gates only. Every logic device is 0.42 by 0.5 um: the selects change
* once a notch, so speed is of no use, and the eighteen gates leak about 0.1 nA at ff, 85 C.
XMa21p s21b sel21 vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least width, long enough to leak little
XMa21n s21b sel21 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb21p s21 s21b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb21n s21 s21b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa22p s22b sel22 vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa22n s22b sel22 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb22p s22 s22b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb22n s22 s22b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa23p s23b sel23 vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa23n s23b sel23 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb23p s23 s23b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb23n s23 s23b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa24p s24b sel24 vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa24n s24b sel24 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb24p s24 s24b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb24n s24 s24b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DECODE
* A tap other than 20 is enabled only when its own select is the one high input; every
* other pattern leaves all four low and so enables tap 20. At VIN near 1 V the tap 20
* enable still comes from a single on PMOS and four NMOS in series with full VIN on
* their gates, so it holds while the regulator runs.
XMc21p e21b s21 vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc21q e21b s22b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc21r e21b s23b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc21s e21b s24b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc21n e21b s21 k21a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc21m k21a s22b k21b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc21l k21b s23b k21c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc21k k21c s24b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd21p e21 e21b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd21n e21 e21b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc22p e22b s22 vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc22q e22b s21b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc22r e22b s23b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc22s e22b s24b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc22n e22b s22 k22a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc22m k22a s21b k22b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc22l k22b s23b k22c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc22k k22c s24b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd22p e22 e22b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd22n e22 e22b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc23p e23b s23 vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc23q e23b s21b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc23r e23b s22b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc23s e23b s24b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc23n e23b s23 k23a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc23m k23a s21b k23b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc23l k23b s22b k23c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc23k k23c s24b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd23p e23 e23b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd23n e23 e23b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc24p e24b s24 vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc24q e24b s21b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc24r e24b s22b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc24s e24b s23b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc24n e24b s24 k24a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc24m k24a s21b k24b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc24l k24b s22b k24c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc24k k24c s23b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd24p e24 e24b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd24n e24 e24b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc20p e20b e21b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc20q e20b e22b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc20r e20b e23b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc20s e20b e24b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc20n e20b e21b k20a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc20m k20a e22b k20b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc20l k20b e23b k20c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc20k k20c e24b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd20p e20 e20b vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd20n e20 e20b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAP SWITCHES
* Transmission gates of low-threshold devices, because the taps sit near 0.6 V and a
* standard pair barely conducts there at ss, -40 C with VIN under 1.4 V. No DC current
* flows through them and the bypass below takes the fast path, so the switch only adds
* to the tap's 31 kOhm. The gates of an off switch sit 0.6 V or more beyond the channel,
* so its leakage does not reach the tap ratio.
XMs20n t20 e20 fb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.1 kOhm with its pair at ss, -40 C, 1.62 V
XMs20p t20 e20b fb vin sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ least lvt length
XMs21n t21 e21 fb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs21p t21 e21b fb vin sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs22n t22 e22 fb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs22p t22 e22b fb vin sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs23n t23 e23 fb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs23p t23 e23b fb vin sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs24n t24 e24 fb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs24p t24 e24b fb vin sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BYPASS
* Larger than the 0.1 pF that would only cancel the tap pole, so it also lifts
* the feedback factor above 2 MHz. At 1 pF the 1 mA margin fell under 45 degrees.
XCb vout fb sky130_fd_pr__cap_mim_m3_1 W=13 L=13 $ 0.34 pF
.ends
