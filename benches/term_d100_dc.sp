term_d100_dc: differential resistance and rated leg current
* ---------------------------------------------------------------------------
* term_d100_dc.sp: differential resistance and rated leg current
* ---------------------------------------------------------------------------

Xdut INP INN VT VBN VDD 0 term_d100
Vvdd VDD 0 {vdd}
Vvt  VT  0 0.87
Vvbn VBN 0 0

* 1 mA across the pair, half the current of a 300 mV leg swing
Idiff INN INP dc 1m

* Rated case, inputs at VT +/- 0.15 V, so the legs and their joint carry
* the whole current and the VT pin none. Print the greater leg.
Xrated  INPR INNR VTR VBN VDD 0 term_d100
Vinpr   INPR 0 1.05
Vinnr   INNR 0 0.75
Vvtr    VTR  0 0.9

.control
op
let rdiff_ohm = (v(inp) - v(inn)) / 1m
echo "rdiff_ohm = $&rdiff_ohm"
let ileg_p = -1000 * i(vinpr)
let ileg_n = 1000 * i(vinnr)
let ileg_ma = (ileg_p + ileg_n + abs(ileg_p - ileg_n)) / 2
echo "ileg_ma = $&ileg_ma"

alter vvt dc = 0.93
op
let rdiff_ohm = (v(inp) - v(inn)) / 1m
echo "rdiff_ohm = $&rdiff_ohm"
.endc

.end
