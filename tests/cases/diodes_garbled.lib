* diode card with a value that is not a number
.MODEL darea D (tnom=27 is=2.315E-019 bv=11.64 ibv=3.4x8E-007 nbv = 48.9)
