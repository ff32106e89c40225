* probe stand-in extracted with resistance whose VBN pieces carry no diode:
* gates on pieces drive other nets, ends on pieces have their gates on VBNX,
* VBN_t0 and VBNX__t0, which only look like pieces, a device is shorted across
* pieces, and the diodes sit on VBN2 and on VBNX, gate on its piece VBNX__t0
.subckt probe_split_no_diode VBN IOUT VDD VSS
XM5  IOUT    VBN__t1  VSS     VSS sg13_lv_nmos w=3u l=1u ng=3
XMX  VBNX    VBN__t0  VSS     VSS sg13_lv_nmos w=1u l=1u ng=1
XMG  VBN__t2 VBNX     VSS     VSS sg13_lv_nmos w=1u l=1u ng=1
XMS  VBN__t2 VBN__t0  VBN__t3 VSS sg13_lv_nmos w=1u l=1u ng=1
XMU  VBN__t3 VBN_t0   VSS     VSS sg13_lv_nmos w=1u l=1u ng=1
XMV  VBN__t2 VBNX__t0 VSS     VSS sg13_lv_nmos w=1u l=1u ng=1
XM2  VBN2    VBN2     VSS     VSS sg13_lv_nmos w=1u l=1u ng=1
XMP  VBNX    VBNX__t0 VDD     VDD sg13_lv_pmos w=1u l=1u ng=1
Rw0  VBN     VBN__n0  12.5
Rw1  VBN__n0 VBN__t0  40.2
Rw2  VBN__n0 VBN__t2  23.8
Rw3  VBN__n0 VBN__t3  310
Rw4  VBN__t0 VBN__t1  55.1
Rw5  VBNX    VBNX__t0 18.3
R1   VBN_t0  VSS      10k
R2   VDD     VBN2     20k
.ends probe_split_no_diode
