* probe_diode.sp: drain current of the diode through the probe
Xdut VDD 0 probe_diode
Vvdd VDD 0 {vdd}

.control
op
let id_ua = i(v.xdut.vprobe) * 1e6
echo "id_ua = $&id_ua"
.endc

.end
