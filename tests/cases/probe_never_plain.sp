* probe_never_plain.sp: a crossing the diode current never reaches, measured alone
Xdut VDD 0 probe_diode
Vvdd VDD 0 {vdd}

.control
dc Vvdd 1.0 1.2 0.05
meas dc vdd_at when i(v.xdut.vprobe)=100u
.endc

.end
