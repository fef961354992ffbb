* cout
.include ../cells/ldo_cout.spice

* AC DRIVE ON VOUT
Vdrv vout 0 dc 0 ac 1
X1 vout 0 ldo_cout

.control
set num_threads=1

* CAPACITANCE AT 1 MHZ
ac lin 1 1meg 1meg
let y = -i(Vdrv) / v(vout)
let cout_pf = imag(y) / (2 * pi * 1e6) * 1e12
echo "cout_pf = $&cout_pf"

* SERIES RESISTANCE AT 10 MHZ
* The mesh's own RC corner lies in the GHz, so the real part is the same at any lower
* frequency. 10 MHz is used because |Z| there is 53 Ohm, against 5 kOhm at 100 kHz.
ac lin 1 10meg 10meg
let z = -v(vout) / i(Vdrv)
let esr_ohm = real(z)
echo "esr_ohm = $&esr_ohm"
.endc
.end
