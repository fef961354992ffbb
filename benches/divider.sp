* divider
.include ../cells/ldo_divider.spice

Vout vout 0 1.2
Vin vin 0 {vdd}
V21 sel21 0 0
V22 sel22 0 0
V23 sel23 0 0
V24 sel24 0 0
X1 vout fb 0 vin sel21 sel22 sel23 sel24 ldo_divider

.control
set num_threads=1
op
let high = v(vin)
set high = "$&high"

* TAP 20
* The error is taken relative to one half, so that it reads as the error of VOUT.
let ratio = v(fb)/v(vout)
let ratio_error_pct = (ratio/0.5 - 1)*100
let current_ua = -i(Vout)*1e6
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "current_ua = $&current_ua"

* EACH TAP THROUGH ITS PIN
* The error of tap k is taken against k/40.
alter V21 dc = $high
op
let tap21_error_pct = (v(fb)/v(vout)/(21/40) - 1)*100
echo "tap21_error_pct = $&tap21_error_pct"
alter V21 dc = 0
alter V22 dc = $high
op
let tap22_error_pct = (v(fb)/v(vout)/(22/40) - 1)*100
echo "tap22_error_pct = $&tap22_error_pct"
alter V22 dc = 0
alter V23 dc = $high
op
let tap23_error_pct = (v(fb)/v(vout)/(23/40) - 1)*100
echo "tap23_error_pct = $&tap23_error_pct"
alter V23 dc = 0
alter V24 dc = $high
op
let tap24_error_pct = (v(fb)/v(vout)/(24/40) - 1)*100
echo "tap24_error_pct = $&tap24_error_pct"

* PATTERNS THAT MEAN TAP 20
* Two selects high, then all four.
alter V24 dc = 0
alter V22 dc = $high
alter V23 dc = $high
op
let two_error_pct = (v(fb)/v(vout)/0.5 - 1)*100
echo "two_error_pct = $&two_error_pct"
alter V21 dc = $high
alter V24 dc = $high
op
let all_error_pct = (v(fb)/v(vout)/0.5 - 1)*100
echo "all_error_pct = $&all_error_pct"
.endc
.end
