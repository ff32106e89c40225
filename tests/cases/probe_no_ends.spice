* probe stand-in cut short: the subcircuit has no .ends
.subckt probe_fingers VBN VSS
XM1 VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
