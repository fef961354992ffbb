* divider
.include ../cells/ldo_divider.spice

Vout vout 0 1.2
X1 vout fb 0 ldo_divider

.control
set num_threads=1
op

* RATIOS
* The error is taken relative to one half, so that it reads as the error of VOUT.
let ratio = v(fb)/v(vout)
let ratio_error_pct = (ratio/0.5 - 1)*100
let ratio_t21 = v(x1.t21)/v(vout)
let ratio_t22 = v(x1.t22)/v(vout)
let ratio_t23 = v(x1.t23)/v(vout)
let ratio_t24 = v(x1.t24)/v(vout)
let current_ua = -i(Vout)*1e6
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "ratio_t21 = $&ratio_t21"
echo "ratio_t22 = $&ratio_t22"
echo "ratio_t23 = $&ratio_t23"
echo "ratio_t24 = $&ratio_t24"
echo "current_ua = $&current_ua"
.endc
.end
