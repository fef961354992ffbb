* softstart
.include ../cells/ldo_core.spice

* SUPPLY AND REFERENCE
Vsup src 0 PWL(0 0 1u {vdd})
Rsup src vin 0.1
Vref refsrc 0 0.6
Rref refsrc vref 10k

* CORE
* fb follows vrs, as it does in a regulating loop, so that stage 1 sits at its working point.
* The gate is held where the pass device would put it at light load.
X1 vin 0 vref fb gate dropout ldo_core
Efb fb 0 x1.vrs 0 1
Vgate vin gate 0.6

.control
set num_threads=1
save v(vref) v(x1.vrs) v(dropout) v(x1.xsoft.r) v(vin) v(x1.xsoft.hold)
tran 20n 60u
wrdata softstart.txt v(vin) v(x1.vrs) v(x1.xsoft.r) v(x1.xsoft.hold)

* FIGURES
* Every result starts at an impossible value, because a failed meas keeps the old one.
let t10 = -1
let t90 = -1
let vrs_end = 1e30
let vref_end = 1e30
let flag = 1e30
meas tran t10 when v(x1.vrs)=0.06 rise=last
meas tran t90 when v(x1.vrs)=0.54 rise=last
meas tran vrs_end avg v(x1.vrs) from=50u to=60u
meas tran vref_end avg v(vref) from=50u to=60u
meas tran flag max v(dropout) from=50u to=60u
if t10 gt 0
  if t90 gt t10
    let ramp_us = (t90 - t10)/0.8*1e6
    echo "ramp_us = $&ramp_us"
    let start_us = t10*1e6
    echo "start_us = $&start_us"
  end
end
if vrs_end lt 1e29
  let error_uv = (vrs_end - vref_end)*1e6
  echo "vrs_error_uv = $&error_uv"
end
if flag lt 1e29
  echo "dropout_v = $&flag"
end
.endc
.end
