* probe header: typical MOS models at 25 C, one seed, found on sourcepath
.lib cornerMOSlv.lib mos_tt
.option seed=1
.temp 25
.param vdd=1.2
