bias_ref_mc: mirror output and its ratio in one sample
* ---------------------------------------------------------------------------
* bias_ref_mc.sp: mirror output and its ratio in one sample
* ---------------------------------------------------------------------------

Xdut VBN IOUT VDD 0 bias_ref
Vvdd VDD  0 {vdd}

* IOUT at about the VBN voltage at tt, so M1 and M5 see the same drain voltage
Vout IOUT 0 0.61

.control
op
let iout_ua = -i(vout) * 1e6
let ratio   = -i(vout) / i(v.xdut.vprobe)
echo "iout_ua = $&iout_ua"
echo "ratio = $&ratio"
.endc

.end
