rx_cml_mc: offset of one mismatch sample at both ends of VT
* ---------------------------------------------------------------------------
* rx_cml_mc.sp: offset of one mismatch sample at both ends of VT
* ---------------------------------------------------------------------------

.param vt=0.87

* Bias from bias_ref on its own supply, loaded as in the demonstrator
Xbias VBN IOUT VDDB 0 bias_ref
Vbias VDDB 0 {vdd}
Viout IOUT 0 0.61
Xload B B_N Z Z_N VBN VDDB 0 rx_cml
Vb    B   0 {vt}
Vbn   B_N 0 {vt}

* Differential input about VT from one source
Xdut A A_N Y Y_N VBN VDD 0 rx_cml
Vvdd VDD 0 {vdd}
Vcm  CM  0 {vt}
Vd   D   0 0
Ea   A   CM D 0  0.5
Ean  A_N CM D 0 -0.5

.control
alterparam vt = 0.87
reset
dc vd -0.06 0.06 0.0002
let diff     = v(y) - v(y_n)
let input_mv = v(d) * 1000
meas dc vos_low_mv find input_mv when diff=0
set low = $&vos_low_mv

alterparam vt = 0.93
reset
dc vd -0.06 0.06 0.0002
let diff     = v(y) - v(y_n)
let input_mv = v(d) * 1000
meas dc vos_high_mv find input_mv when diff=0

* One figure a sample, the end of VT farther from zero
let vos_mv = vos_high_mv
if abs($low) > abs(vos_high_mv)
  let vos_mv = $low
end
echo "vos_mv = $&vos_mv"
.endc

.end
