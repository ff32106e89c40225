* probe stand-in with a MOSFET that lost its bulk terminal
.subckt probe_fingers VBN VSS
XM1 VBN VBN VSS sg13_lv_nmos w=1u l=1u ng=1
.ends probe_fingers
