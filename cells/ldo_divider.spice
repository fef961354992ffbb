.subckt ldo_divider vout fb vss

* LOWER LEG
* Forty equal units, so that the taps 20 to 24 units above vss give 1.200, 1.143,
* 1.091, 1.043 and 1.000 V at vout. Only the tap at 20 is used here.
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
XR20 fb t19 vss sky130_fd_pr__res_high_po w=0.69 l=5.5

* UPPER LEG
XR21 t21 fb vss sky130_fd_pr__res_high_po w=0.69 l=5.5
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

* BYPASS
* Larger than the 0.1 pF that would only cancel the tap pole, so it also lifts
* the feedback factor above 2 MHz. At 1 pF the 1 mA margin fell under 45 degrees.
XCb vout fb sky130_fd_pr__cap_mim_m3_1 W=13 L=13 $ 0.34 pF
.ends
