# ---------------------------------------------------------------------------
# routes_pass.def: two input nets routed at the 3.05 mA rating
# ---------------------------------------------------------------------------

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN routes_case ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 40000 40000 ) ;

VIAS 2 ;
- cuts8
  + RECT Metal2 ( -900 -800 ) ( 900 800 )
  + RECT Via2 ( -815 -335 ) ( -625 -145 )
  + RECT Via2 ( -335 -335 ) ( -145 -145 )
  + RECT Via2 ( 145 -335 ) ( 335 -145 )
  + RECT Via2 ( 625 -335 ) ( 815 -145 )
  + RECT Via2 ( -815 145 ) ( -625 335 )
  + RECT Via2 ( -335 145 ) ( -145 335 )
  + RECT Via2 ( 145 145 ) ( 335 335 )
  + RECT Via2 ( 625 145 ) ( 815 335 )
  + RECT Metal3 ( -900 -800 ) ( 900 800 ) ;
- cuts9
  + RECT Metal1 ( -1550 -1550 ) ( 1550 1550 )
  + RECT Via1 ( -575 -575 ) ( -385 -385 )
  + RECT Via1 ( -95 -575 ) ( 95 -385 )
  + RECT Via1 ( 385 -575 ) ( 575 -385 )
  + RECT Via1 ( -575 -95 ) ( -385 95 )
  + RECT Via1 ( -95 -95 ) ( 95 95 )
  + RECT Via1 ( 385 -95 ) ( 575 95 )
  + RECT Via1 ( -575 385 ) ( -385 575 )
  + RECT Via1 ( -95 385 ) ( 95 575 )
  + RECT Via1 ( 385 385 ) ( 575 575 )
  + RECT Metal2 ( -800 -800 ) ( 800 800 ) ;
END VIAS

NONDEFAULTRULES 1 ;
- rated
  + LAYER Metal1 WIDTH 3100
  + LAYER Metal2 WIDTH 1600
  + LAYER Metal3 WIDTH 1600
  + LAYER Metal4 WIDTH 1600 ;
END NONDEFAULTRULES

SPECIALNETS 1 ;
- DATA_INN
  + ROUTED Metal4 1600 ( 20000 2000 ) ( 20000 15000 ) ;
END SPECIALNETS

NETS 2 ;
- DATA_INP
  + ROUTED Metal2 ( 5000 5000 ) ( 5000 20000 ) cuts8
    NEW Metal3 ( 5000 20000 ) ( 30000 20000 )
  + NONDEFAULTRULE rated ;
- DATA_INN
  + ROUTED Metal1 ( 2000 30000 ) ( 8000 30000 ) cuts9
    NEW Metal2 ( 8000 30000 ) ( 8000 36000 )
  + NONDEFAULTRULE rated ;
END NETS

END DESIGN
