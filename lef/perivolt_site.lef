# ---------------------------------------------------------------------------
# perivolt_site.lef: PerivoltSlot, the double-height row site
# ---------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE PerivoltSlot
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END PerivoltSlot

END LIBRARY
