# ---------------------------------------------------------------------------
# routes_tech.lef: four metals with DC ratings for the route cases
# ---------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

LAYER Metal1
  TYPE      ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH     0.42 ;
  WIDTH     0.16 ;
  SPACING   0.18 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE    CUT ;
  WIDTH   0.19 ;
  SPACING 0.22 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1

LAYER Metal2
  TYPE      ROUTING ;
  DIRECTION VERTICAL ;
  PITCH     0.48 ;
  WIDTH     0.20 ;
  SPACING   0.21 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal2

LAYER Via2
  TYPE    CUT ;
  WIDTH   0.19 ;
  SPACING 0.22 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via2

LAYER Metal3
  TYPE      ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH     0.42 ;
  WIDTH     0.20 ;
  SPACING   0.21 ;
  DCCURRENTDENSITY AVERAGE 2 ; #mA/um
END Metal3

LAYER Via3
  TYPE    CUT ;
  WIDTH   0.19 ;
  SPACING 0.22 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via3

LAYER Metal4
  TYPE      ROUTING ;
  DIRECTION VERTICAL ;
  PITCH     0.48 ;
  WIDTH     0.20 ;
  SPACING   0.21 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal4

VIA Via2_single DEFAULT
  LAYER Metal2 ;
    RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.145 -0.100 0.145 0.100 ;
END Via2_single

END LIBRARY
