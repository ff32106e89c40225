esd_dn_sq_dc: leakage into PAD at PAD = vdd
* ---------------------------------------------------------------------------
* esd_dn_sq_dc.sp: leakage into PAD at PAD = vdd
* ---------------------------------------------------------------------------

Xdut PAD 0 esd_dn_sq
Vpad PAD 0 {vdd}

.control
op
let leak_na = -i(vpad) * 1e9
echo "leak_na = $&leak_na"
.endc

.end
