term_d100_dc: differential resistance at both ends of VT
* ---------------------------------------------------------------------------
* term_d100_dc.sp: differential resistance at both ends of VT
* ---------------------------------------------------------------------------

Xdut INP INN VT VBN VDD 0 term_d100
Vvdd VDD 0 {vdd}
Vvt  VT  0 0.87
Vvbn VBN 0 0

* 1 mA across the pair, half the current of a 300 mV leg swing
Idiff INN INP dc 1m

.control
op
let rdiff_ohm = (v(inp) - v(inn)) / 1m
echo "rdiff_ohm = $&rdiff_ohm"

alter vvt dc = 0.93
op
let rdiff_ohm = (v(inp) - v(inn)) / 1m
echo "rdiff_ohm = $&rdiff_ohm"
.endc

.end
