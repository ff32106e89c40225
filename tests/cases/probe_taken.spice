* probe stand-ins whose names are taken: a port probe_VBN, an instance Vprobe
.subckt probe_taken VBN probe_VBN VSS
XM1 VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
R1  probe_VBN VSS 1k
.ends probe_taken

.subckt probe_source VBN VSS
XM1 VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
Vprobe VBN VSS 0
.ends probe_source
