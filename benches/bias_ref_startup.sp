bias_ref_startup: start from forced zero current to 36 uA
* ---------------------------------------------------------------------------
* bias_ref_startup.sp: start from forced zero current to 36 uA
* ---------------------------------------------------------------------------

Xdut VBN IOUT VDD 0 bias_ref
Vvdd VDD  0 {vdd}

* IOUT at about the VBN voltage at tt, so M1 and M5 see the same drain voltage
Vout IOUT 0 0.61

* Zero-current state, held for the initial point only and released at t = 0.
* The resistor's inner nodes follow S to 0 with no current in the chain.
.ic v(vbn)=0 v(xdut.pg)={vdd} v(xdut.x)={vdd} v(xdut.s)=0

.control
save i(v.xdut.vprobe)

* Run just past the row's 2 us; 0.1 ns steps resolve a 5 ns start, where
* 1 ns steps read it 10% early
tran 0.1n 2.2u

* No crossing fails the measure, which then prints no figure; measure in ns
* directly, because arithmetic on a failed measure adds errors of its own
let time_ns = time * 1e9
meas tran t_start_ns find time_ns when i(v.xdut.vprobe)=36u rise=1
.endc

.end
