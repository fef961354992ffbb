.subckt ldo vin vss vref vout
Xloop vin vss vref vout fb fb ldo_open
.ends

* Same regulator with the divider tap and the amplifier input on separate
* ports, so that the stability benches can break the loop at the tap.
.subckt ldo_open vin vss vref vout fbtap fbin
Xcore vin vss vref fbin gate dropout ldo_core
Xpass vins gate voutp ldo_pass
Xdiv vout fbtap vss ldo_divider
Xcout voutc vss ldo_cout

* WIRE ESTIMATES
Rsource vin vins 0.5
Rpass voutp vout 0.1
Rcap vout voutc 1
Ccap voutc vss 2p
Cgate gate vss 100f
.ends
