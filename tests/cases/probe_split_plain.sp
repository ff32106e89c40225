* probe_split_plain.sp: the feed of probe_split.sp, for the netlist as it is;
* print, where echo would cut the figure to six digits
Xdut VBN IOUT VDD 0 probe_split
Vvdd  VDD  0 {vdd}
Vfeed VDD  FEED 0
Rfeed FEED VBN 10k
Vout  IOUT 0 0.6

.control
op
let ifeed_ua = i(vfeed) * 1e6
print ifeed_ua
.endc

.end
