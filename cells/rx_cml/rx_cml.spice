* ---------------------------------------------------------------------------
* rx_cml.spice: CML input buffer, NMOS pair with rppd loads
* ---------------------------------------------------------------------------

*.PININFO A:I A_N:I Y:O Y_N:O VBN:I VDD:P VSS:G
.subckt rx_cml A A_N Y Y_N VBN VDD VSS

* Input pair, Y follows A
XMA  Y_N A   TAIL   VSS sg13_lv_nmos w=4.75u l=0.5u ng=5
XMB  Y   A_N TAIL_N VSS sg13_lv_nmos w=4.75u l=0.5u ng=5

* rppd loads on the NWell
XRA  VDD Y_N VDD rppd w=1u l=14u
XRB  VDD Y   VDD rppd w=1u l=14u

* Tail, two copies of the bias_ref diode at its length, half in each band
XMTA TAIL   VBN VSS VSS sg13_lv_nmos w=7.6u l=3.5u ng=8
XMTB TAIL_N VBN VSS VSS sg13_lv_nmos w=7.6u l=3.5u ng=8

* TAIL joins the two bands through an rppd under the VDD rail
XRT  TAIL TAIL_N VDD rppd w=10u l=0.9u

.ends rx_cml
