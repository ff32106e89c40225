rx_cml_ac: input capacitance, gain and bandwidth at both VT ends
* ---------------------------------------------------------------------------
* rx_cml_ac.sp: input capacitance, gain and bandwidth at both VT ends
* ---------------------------------------------------------------------------

.param vt=0.87

* Bias from bias_ref on its own supply, loaded as in the demonstrator
Xbias VBN IOUT VDDB 0 bias_ref
Vbias VDDB 0 {vdd}
Viout IOUT 0 0.61
Xload B B_N Z Z_N VBN VDDB 0 rx_cml
Vb    B   0 {vt}
Vbn   B_N 0 {vt}

* Inputs at each end of VT, 10 fF on each output; one input carries the
* AC test signal while the other is held
Xdut A A_N Y Y_N VBN VDD 0 rx_cml
Vvdd VDD 0 {vdd}
Va   A   0 dc {vt} ac 1
Van  A_N 0 dc {vt} ac 0
Cy   Y   0 10f
Cyn  Y_N 0 10f

.control
foreach common 0.87 0.93
  alterparam vt = $common
  reset

  * Each input alone
  alter va ac = 1
  alter van ac = 0
  ac lin 1 1e9 1e9
  let cin_ff = -imag(i(va)) / (2 * pi * 1e9) * 1e15
  echo "cin_ff = $&cin_ff"
  alter va ac = 0
  alter van ac = 1
  ac lin 1 1e9 1e9
  let cin_ff = -imag(i(van)) / (2 * pi * 1e9) * 1e15
  echo "cin_ff = $&cin_ff"

  * Differential gain and bandwidth into the same loads
  alter va ac = 0.5
  alter van ac = -0.5
  ac dec 20 1e6 1e11
  let gain = abs(v(y) - v(y_n))
  let gain_db = db(gain[0])
  echo "gain_db = $&gain_db"
  let corner_level = gain[0] / sqrt(2)
  meas ac f3db_hz when gain=corner_level fall=1
  let f3db_ghz = f3db_hz / 1e9
  echo "f3db_ghz = $&f3db_ghz"
end
.endc

.end
