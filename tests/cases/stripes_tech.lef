# ---------------------------------------------------------------------------
# stripes_tech.lef: made-up row cells and metals for the stripe cases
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
END Metal1

LAYER TopMetal1
  TYPE      ROUTING ;
  DIRECTION VERTICAL ;
  PITCH     2.28 ;
  WIDTH     1.64 ;
  SPACING   1.64 ;
END TopMetal1

SITE PerivoltSlot
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END PerivoltSlot

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO wide_demo
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 14.4 BY 7.56 ;
  SYMMETRY X Y ;
  SITE PerivoltSlot ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.4 4.0 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
        RECT 0 7.34 14.4 7.78 ;
    END
  END VSS
END wide_demo

MACRO narrow_demo
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE PerivoltSlot ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4.0 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0 7.34 2.88 7.78 ;
    END
  END VSS
END narrow_demo

MACRO kit_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.6 1.44 3.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.18 1.44 0.18 ;
    END
  END VSS
END kit_inv

END LIBRARY
