* pass
.include ../cells/ldo_pass.spice

* DROPOUT POINT
* vout 2% under 1.2 V and 200 mV of dropout, with the gate pulled to vss by the amplifier.
Vin vin 0 1.376
Vout vout 0 1.176
Vgate gate 0 0

X1 vin gate vout ldo_pass

.control
set num_threads=1
op
let id_ma = i(Vout)*1e3
echo "id_ma = $&id_ma"
.endc
.end
