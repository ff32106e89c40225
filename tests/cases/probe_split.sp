* probe_split.sp: summed probe current of a split net against its diode's two
* drain pieces and against the feed, the diode's only path but gate leakage
Xdut VBN IOUT VDD 0 probe_split
Vvdd  VDD  0 {vdd}
Vfeed VDD  FEED 0
Rfeed FEED VBN 10k
Vout  IOUT 0 0.6

.control
op
let id_ua    = i(v.xdut.vprobe) * 1e6
let ends_rel = i(v.xdut.vprobe) / (i(v.xdut.vprobe_vbn__t2) + i(v.xdut.vprobe_vbn__t3)) - 1
let feed_rel = i(v.xdut.vprobe) / i(vfeed) - 1
let ifeed_ua = i(vfeed) * 1e6
echo "id_ua = $&id_ua"
echo "ends_rel = $&ends_rel"
echo "feed_rel = $&feed_rel"
print ifeed_ua
.endc

.end
