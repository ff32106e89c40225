rx_cml_mc: input-referred offset of one mismatch sample
* ---------------------------------------------------------------------------
* rx_cml_mc.sp: input-referred offset of one mismatch sample
* ---------------------------------------------------------------------------

.param vt=0.9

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
dc vd -0.06 0.06 0.0002
let diff   = v(y) - v(y_n)
let input_mv = v(d) * 1000
meas dc vos_mv find input_mv when diff=0
.endc

.end
