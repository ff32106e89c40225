rx_cml_dc: swing and supply current at both ends of VT
* ---------------------------------------------------------------------------
* rx_cml_dc.sp: swing and supply current at both ends of VT
* ---------------------------------------------------------------------------

.param vt=0.87

* Bias from bias_ref on its own supply, with a second buffer on VBN as in
* the demonstrator, so the cell's supply carries its own current only
Xbias VBN IOUT VDDB 0 bias_ref
Vbias VDDB 0 {vdd}
Viout IOUT 0 0.61
Xload B B_N Z Z_N VBN VDDB 0 rx_cml
Vb    B   0 {vt}
Vbn   B_N 0 {vt}

* AC-coupled inputs sit at VT and carry 150 mV each side
Xdut A A_N Y Y_N VBN VDD 0 rx_cml
Vvdd VDD 0 {vdd}
Vcm  CM  0 {vt}
Vd   D   0 0
Ea   A   CM D 0  0.5
Ean  A_N CM D 0 -0.5
Cy   Y   0 10f
Cyn  Y_N 0 10f

.control
foreach common 0.87 0.93
  alterparam vt = $common
  reset
  dc vd -0.3 0.3 0.6
  let diff = v(y) - v(y_n)
  let swing_vpp = diff[1] - diff[0]
  let idd_ua = -i(vvdd)[1] * 1e6
  echo "swing_vpp = $&swing_vpp"
  echo "idd_ua = $&idd_ua"
end
.endc

.end
