* core
.include ../cells/ldo_core.spice

* SUPPLY AND INPUTS
* fb sits 50 mV below vref, as in dropout, so the main path drives stage 3 to its ceiling.
Vsup src 0 {vdd}
Rsup src vin 0.1
Vref refsrc 0 0.6
Rref refsrc vref 10k
Vfb fb 0 0.55

* GATE HELD NEAR VIN
* 0.2 V below vin the replica and XMpo are nearly off, so the current taken from gate is the
* stage 3 ceiling and the ff3 sink, less 10 uA in XR3.
Vgate vin gate 0.2

X1 vin 0 vref fb gate dropout ldo_core

.control
set num_threads=1
op
let sink_ua = i(Vgate)*1e6
let supply_ua = -i(Vsup)*1e6
echo "sink_ua = $&sink_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
