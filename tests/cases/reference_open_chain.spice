* ---------------------------------------------------------------------------
* reference_open_chain.spice: bias_ref schematic with one planted defect
* ---------------------------------------------------------------------------

*.PININFO VBN:O IOUT:O VDD:P VSS:G
.subckt bias_ref VBN IOUT VDD VSS

* PMOS mirror, 1:1
XMP1 VBN PG  VDD VDD sg13_lv_pmos w=10u l=1.5u ng=10
XMP2 PG  PG  VDD VDD sg13_lv_pmos w=10u l=1.5u ng=10

* NMOS pair, M2 four times M1, VBN diode on M1
XM1  VBN VBN VSS VSS sg13_lv_nmos w=8.24u  l=2u ng=8
XM2  PG  VBN S   VSS sg13_lv_nmos w=32.96u l=2u ng=32

* rsil source resistor, six strips in series on the NWell
XR1  S   R1  VDD rsil w=0.5u l=27u
XR2  R1  R2  VDD rsil w=0.5u l=27u
XR3  R2  R3  VDD rsil w=0.5u l=27u
XR5  R4  R5  VDD rsil w=0.5u l=27u
XR6  R5  VSS VDD rsil w=0.5u l=27u

* Mirror output, a copy of M1
XM5  IOUT VBN VSS VSS sg13_lv_nmos w=8.24u l=2u ng=8

* Start-up: X stays high until VBN turns MS2 on
XMS1 X   VSS VDD VDD sg13_lv_pmos w=0.3u  l=4u
XMS2 X   VBN VSS VSS sg13_lv_nmos w=1.03u l=1u
XMS3 PG  X   VBN VSS sg13_lv_nmos w=1.03u l=1u

.ends bias_ref
