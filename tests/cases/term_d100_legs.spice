* ---------------------------------------------------------------------------
* term_d100_legs.spice: stand-in termination, one resistor a leg
* ---------------------------------------------------------------------------

.param rp=50 rn=50

.subckt term_d100 INP INN VT VBN VDD VSS
Rp INP VT {rp}
Rn INN VT {rn}
.ends term_d100
