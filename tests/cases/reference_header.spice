* reference header: typical MOS and resistor models at 25 C, found on sourcepath
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.option seed=1
.temp 25
.param vdd=1.2
