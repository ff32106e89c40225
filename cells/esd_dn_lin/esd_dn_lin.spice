* ---------------------------------------------------------------------------
* esd_dn_lin.spice: four linear N+ stripes to substrate
* ---------------------------------------------------------------------------

*.PININFO PAD:B VSS:G
.subckt esd_dn_lin PAD VSS
XD VSS PAD dantenna w=0.48u l=16.67u m=4
.ends esd_dn_lin
