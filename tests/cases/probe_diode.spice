* probe stand-in: NMOS diode fed from a 50 uA ideal source
.subckt probe_diode VDD VSS
Iref VDD D dc 50u
XM1  D   D VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.ends probe_diode
