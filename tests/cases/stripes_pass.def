# ---------------------------------------------------------------------------
# stripes_pass.def: each row cell kind under VDD and VSS stripes
# ---------------------------------------------------------------------------

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stripes_case ;
UNITS DISTANCE MICRONS 1000 ;

DIEAREA ( 0 0 ) ( 40000 30240 ) ;

COMPONENTS 4 ;
    - wide0 wide_demo + FIXED ( 4000 0 ) N ;
    - narrow0 narrow_demo + FIXED ( 5000 7560 ) N ;
    - narrow1 narrow_demo + FIXED ( 15000 15120 ) N ;
    - inv0 kit_inv + PLACED ( 28000 22680 ) N ;
END COMPONENTS

SPECIALNETS 2 ;
- VDD ( * VDD ) + USE POWER
  + ROUTED TopMetal1 2000 + SHAPE STRIPE ( 16000 0 ) ( 16000 30240 )
    NEW TopMetal1 2000 + SHAPE RING ( 33000 0 ) ( 33000 30240 )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 3780 ) ( 40000 3780 ) ;
- VSS ( * VSS ) + USE GROUND
  + ROUTED TopMetal1 2000 + SHAPE STRIPE ( 6000 0 ) ( 6000 30240 )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 40000 0 ) ;
END SPECIALNETS

END DESIGN
