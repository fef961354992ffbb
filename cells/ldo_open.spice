* The regulator with the selected divider tap and the amplifier input on separate
* ports, so that the stability benches can break the loop at the tap.
.subckt ldo_open vin vss vref vout fbtap fbin sel21 sel22 sel23 sel24
Xcore vin vss vref fbin gate dropout ldo_core
Xpass vin gate vout ldo_pass
Xdiv vout fbtap vss vin sel21 sel22 sel23 sel24 ldo_divider
Xcout vout vss ldo_cout
.ends
