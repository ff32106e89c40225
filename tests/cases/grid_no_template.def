VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN grid_no_template ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 22680 ) ;
ROW ROW_0 CoreSite 960 0 N DO 38 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 960 3780 FS DO 38 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 960 7560 N DO 38 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 960 11340 FS DO 38 BY 1 STEP 480 0 ;
ROW ROW_4 CoreSite 960 15120 N DO 38 BY 1 STEP 480 0 ;
ROW ROW_5 CoreSite 960 18900 FS DO 38 BY 1 STEP 480 0 ;
TRACKS X 240 DO 42 STEP 480 LAYER Metal1 ;
TRACKS Y 0 DO 55 STEP 420 LAYER Metal1 ;
TRACKS X 210 DO 48 STEP 420 LAYER Metal2 ;
TRACKS Y 210 DO 54 STEP 420 LAYER Metal2 ;
TRACKS X 240 DO 42 STEP 480 LAYER Metal3 ;
TRACKS Y 420 DO 54 STEP 420 LAYER Metal3 ;
COMPONENTS 2 ;
    - inv0 kit_inv + SOURCE DIST
      + PLACED ( 5760 0 ) N ;
    - inv1 kit_inv + FIXED ( 5760 3780 ) FS ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 0 21420 ) N ;
END PINS
SPECIALNETS 1 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 320 + SHAPE FOLLOWPIN ( 960 15120 ) ( 19200 * )
      NEW Metal1 320 + SHAPE FOLLOWPIN ( 960 22680 ) ( 19200 * ) ;
END SPECIALNETS
NETS 1 ;
    - a ( PIN a ) ( inv0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 0 21420 ) ( 2940 * ) ( * 17640 ) ;
END NETS
END DESIGN
