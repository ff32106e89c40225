* resistor_strips.sp: one strip of each kit card on 1 V
.lib cornerRES.lib res_typ
.temp 27
Vsil  a 0 1
Xsil  a 0 0 rsil w=0.5u l=95u
Vppd  b 0 1
Xppd  b 0 0 rppd w=1u l=14u
Vshort c 0 1
Xshort c 0 0 rppd w=1u l=0.9u
.control
op
let rsil_ohm  = -1 / i(vsil)
let rppd_ohm  = -1 / i(vppd)
let short_ohm = -1 / i(vshort)
echo "rsil_ohm = $&rsil_ohm"
echo "rppd_ohm = $&rppd_ohm"
echo "short_ohm = $&short_ohm"
.endc
.end
