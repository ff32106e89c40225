* probe_never.sp: a crossing the diode current never reaches
Xdut VDD 0 probe_diode
Vvdd VDD 0 {vdd}

.control
dc Vvdd 1.0 1.2 0.05
meas dc vdd_at when i(v.xdut.vprobe)=100u
let vdd_v = vdd_at
echo "vdd_v = $&vdd_v"
.endc

.end
