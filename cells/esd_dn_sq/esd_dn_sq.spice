* ---------------------------------------------------------------------------
* esd_dn_sq.spice: 140 square N+ segments to substrate
* ---------------------------------------------------------------------------

*.PININFO PAD:B VSS:G
.subckt esd_dn_sq PAD VSS
XD VSS PAD dantenna w=0.48u l=0.48u m=140
.ends esd_dn_sq
