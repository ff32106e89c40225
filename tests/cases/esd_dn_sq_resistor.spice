* esd_dn_sq stand-in: 1 Gohm, for the sign of the leakage bench
.subckt esd_dn_sq PAD VSS
R1 PAD VSS 1g
.ends esd_dn_sq
