bias_ref_dc: reference, supply and mirror currents
* ---------------------------------------------------------------------------
* bias_ref_dc.sp: reference, supply and mirror currents
* ---------------------------------------------------------------------------

Xdut VBN IOUT VDD 0 bias_ref
Vvdd VDD  0 {vdd}

* IOUT at about the VBN voltage at tt, so M1 and M5 see the same drain voltage
Vout IOUT 0 0.61

.control
op
let iref_ua = i(v.xdut.vprobe) * 1e6
let idd_ua  = -i(vvdd) * 1e6
let iout_ua = -i(vout) * 1e6
let vbn_v   = v(vbn)
let pg_v    = v(xdut.pg)
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
echo "iout_ua = $&iout_ua"
echo "vbn_v = $&vbn_v"
echo "pg_v = $&pg_v"

* Output compliance, IOUT well below and above the VBN voltage
alter vout dc = 0.3
op
let iout_low_ua = -i(vout) * 1e6
echo "iout_low_ua = $&iout_low_ua"
alter vout dc = 0.9
op
let iout_high_ua = -i(vout) * 1e6
echo "iout_high_ua = $&iout_high_ua"
.endc

.end
