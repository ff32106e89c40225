* ---------------------------------------------------------------------------
* esd_dn_unit_dc.sp: leakage of one dantenna instance
* ---------------------------------------------------------------------------

* one 0.48 um segment and one square of the same area as esd_dn_sq
XDseg   0 SEG   dantenna w=0.48u l=0.48u
XDequal 0 EQUAL dantenna w=5.68u l=5.68u
Vseg    SEG   0 {vdd}
Vequal  EQUAL 0 {vdd}

.control
op
let leak_segment_na = -i(vseg) * 1e9
let leak_equal_na   = -i(vequal) * 1e9
echo "leak_segment_na = $&leak_segment_na"
echo "leak_equal_na = $&leak_equal_na"
.endc

.end
