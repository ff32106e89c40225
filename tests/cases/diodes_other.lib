* diode card file without the area diode
.MODEL dperim D (tnom=27 is=3.851E-021 bv=31.86 ibv=6.115E-014 nbv=112.1)
