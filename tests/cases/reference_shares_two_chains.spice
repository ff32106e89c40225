* ---------------------------------------------------------------------------
* reference_shares_two_chains.spice: bias_ref schematic with one planted defect
* ---------------------------------------------------------------------------

*.PININFO VBN:O IOUT:O VDD:P VSS:G
.subckt bias_ref VBN IOUT VDD VSS

* PMOS mirror, 1:1
XMP1 VBN PG  VDD VDD sg13_lv_pmos w=20u l=2u ng=20
XMP2 PG  PG  VDD VDD sg13_lv_pmos w=20u l=2u ng=20

* NMOS pair, M2 in a lower and an upper share, VBN diode on M1
XM1        VBN      VBN VSS     VSS sg13_lv_nmos w=7.6u  l=3.5u ng=8
XM2_LOWER  PG       VBN S_LOWER VSS sg13_lv_nmos w=5.7u  l=3.5u ng=6
XM2_UPPER  PG_UPPER VBN S       VSS sg13_lv_nmos w=24.7u l=3.5u ng=26

* Source chain, two rsil strips and one rppd
XR1  S   R1  VDD rsil w=0.5u l=103.8u
XR2  R1  R2  VDD rsil w=0.5u l=99.5u
XR3  R2  VSS VDD rppd w=1u   l=0.9u

* Links from the upper share to S and PG, and a second chain from S_LOWER
XR4  S_LOWER S        VDD rppd w=1u l=0.54u
XR5  PG      PG_UPPER VDD rppd w=1u l=0.54u
XR6  S_LOWER VSS      VDD rppd w=1u l=0.9u

* Mirror output, a copy of M1
XM5  IOUT VBN VSS VSS sg13_lv_nmos w=7.6u l=3.5u ng=8

* Start-up: X stays high until VBN turns MS2 on
XMS1 X   VSS VDD VDD sg13_lv_pmos w=0.3u  l=4u
XMS2 X   VBN VSS VSS sg13_lv_nmos w=0.95u l=1u
XMS3 PG  X   VBN VSS sg13_lv_nmos w=0.95u l=1u

.ends bias_ref
