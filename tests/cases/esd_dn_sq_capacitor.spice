* esd_dn_sq stand-in: 40 fF behind 5 kohm, for the bench formulas
.subckt esd_dn_sq PAD VSS
R1 PAD MID 5k
C1 MID VSS 40f
.ends esd_dn_sq
