.subckt ldo vin vss vref vout sel21 sel22 sel23 sel24
Xcore vin vss vref fb gate dropout ldo_core
Xpass vin gate vout ldo_pass
Xdiv vout fb vss vin sel21 sel22 sel23 sel24 ldo_divider
Xcout vout vss ldo_cout
.ends
