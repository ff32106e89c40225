* probe stand-in: VBN diode in three fingers, one split over continuation lines,
* one listed source first, and a device shorted on VBN
.subckt probe_other VBN VSS
XM1 VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends probe_other

.subckt probe_fingers VBN IOUT VDD VSS
XMP1 VBN PG VDD VDD sg13_lv_pmos w=10u l=1.5u ng=10
XMP2 PG  PG VDD VDD sg13_lv_pmos w=10u l=1.5u ng=10
XM1A VBN VBN VSS VSS sg13_lv_nmos w=4.12u l=2u ng=4
XM1B
+ vbn vbn VSS VSS
* second finger
+ sg13_lv_nmos w=4.12u
+ l=2u ng=4
XM1C VSS VBN VBN VSS sg13_lv_nmos w=1u l=2u ng=1
XMD  VBN VBN VBN VSS sg13_lv_nmos w=1u l=2u ng=1
XM2  PG  VBN S   VSS sg13_lv_nmos w=32.96u l=2u ng=32
XR1  S   VSS VDD rsil w=0.5u l=27u
XM5  IOUT VBN VSS VSS sg13_lv_nmos w=8.24u l=2u ng=8
.ends probe_fingers
