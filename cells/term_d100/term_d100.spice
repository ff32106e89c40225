* ---------------------------------------------------------------------------
* term_d100.spice: 100 ohm differential termination, two rppd legs
* ---------------------------------------------------------------------------

*.PININFO INP:B INN:B VT:B VBN:B VDD:P VSS:G
.subckt term_d100 INP INN VT VBN VDD VSS

* INP to VT, eight chains of two strips in the left half of the row
XRP1A INP midP1 VDD rppd w=1.47u l=0.85u
XRP1B midP1 VT  VDD rppd w=1.47u l=0.85u
XRP2A INP midP2 VDD rppd w=1.47u l=0.85u
XRP2B midP2 VT  VDD rppd w=1.47u l=0.85u
XRP3A INP midP3 VDD rppd w=1.47u l=0.85u
XRP3B midP3 VT  VDD rppd w=1.47u l=0.85u
XRP4A INP midP4 VDD rppd w=1.47u l=0.85u
XRP4B midP4 VT  VDD rppd w=1.47u l=0.85u
XRP5A INP midP5 VDD rppd w=1.47u l=0.85u
XRP5B midP5 VT  VDD rppd w=1.47u l=0.85u
XRP6A INP midP6 VDD rppd w=1.47u l=0.85u
XRP6B midP6 VT  VDD rppd w=1.47u l=0.85u
XRP7A INP midP7 VDD rppd w=1.47u l=0.85u
XRP7B midP7 VT  VDD rppd w=1.47u l=0.85u
XRP8A INP midP8 VDD rppd w=1.47u l=0.85u
XRP8B midP8 VT  VDD rppd w=1.47u l=0.85u

* INN to VT, the mirror image in the right half
XRN1A INN midN1 VDD rppd w=1.47u l=0.85u
XRN1B midN1 VT  VDD rppd w=1.47u l=0.85u
XRN2A INN midN2 VDD rppd w=1.47u l=0.85u
XRN2B midN2 VT  VDD rppd w=1.47u l=0.85u
XRN3A INN midN3 VDD rppd w=1.47u l=0.85u
XRN3B midN3 VT  VDD rppd w=1.47u l=0.85u
XRN4A INN midN4 VDD rppd w=1.47u l=0.85u
XRN4B midN4 VT  VDD rppd w=1.47u l=0.85u
XRN5A INN midN5 VDD rppd w=1.47u l=0.85u
XRN5B midN5 VT  VDD rppd w=1.47u l=0.85u
XRN6A INN midN6 VDD rppd w=1.47u l=0.85u
XRN6B midN6 VT  VDD rppd w=1.47u l=0.85u
XRN7A INN midN7 VDD rppd w=1.47u l=0.85u
XRN7B midN7 VT  VDD rppd w=1.47u l=0.85u
XRN8A INN midN8 VDD rppd w=1.47u l=0.85u
XRN8B midN8 VT  VDD rppd w=1.47u l=0.85u

.ends term_d100
