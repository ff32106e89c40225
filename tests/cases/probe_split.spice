* probe stand-in extracted with resistance: VBN in pieces VBN__* joined by Rw
* wire resistors, its diode in three fingers on two drain pieces, one listed
* source first, gates on a third piece; VBNX and VBN2 only look like pieces
.subckt probe_split VBN IOUT VDD VSS
XM1A VBN__t2 VBN__t0 VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XM1B VSS VBN__t0 VBN__t2 VSS sg13_lv_nmos w=1u l=1u ng=1
XM1C VSS vbn__t0
+ vbn__t3 VSS sg13_lv_nmos w=1u l=1u ng=1
XM5  IOUT VBN__t1 VSS VSS sg13_lv_nmos w=3u l=1u ng=3
XMX  VBNX VBN__t1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XM2  VBN2 VBN2 VBNX VSS sg13_lv_nmos w=1u l=1u ng=1
XMP  VBNX VBNX VDD VDD sg13_lv_pmos w=1u l=1u ng=1
Rw0  VBN VBN__n0 12.5
Rw1  VBN__n0 VBN__t0 40.2
Rw2  VBN__n0 VBN__t2 23.8
Rw3  VBN__n0 VBN__t3 310
Rw4  VBN__t0 VBN__t1 55.1
R2   VDD VBN2 20k
.ends probe_split
