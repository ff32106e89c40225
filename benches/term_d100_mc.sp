term_d100_mc: leg imbalance of one mismatch sample
* ---------------------------------------------------------------------------
* term_d100_mc.sp: leg imbalance of one mismatch sample
* ---------------------------------------------------------------------------

Xdut INP INN VT VBN VDD 0 term_d100
Vvdd VDD 0 {vdd}
Vvt  VT  0 0.9
Vvbn VBN 0 0

* 1 mA into each leg, returned through VT
Ip VT INP dc 1m
In VT INN dc 1m

.control
op
let rp = (v(inp) - v(vt)) / 1m
let rn = (v(inn) - v(vt)) / 1m
let imbalance_pct = 100 * (rp - rn) / (rp + rn)
echo "imbalance_pct = $&imbalance_pct"
.endc

.end
