.subckt ldo vin vss vref vout
Xcore vin vss vref fb gate dropout ldo_core
Xpass vin gate vout ldo_pass
Xdiv vout fb vss ldo_divider
Xcout vout vss ldo_cout
.ends
