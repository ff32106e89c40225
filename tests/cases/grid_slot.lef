# grid_slot.lef: made-up template and kit-like macros for the grid check
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO slotKind STRING ;
END PROPERTYDEFINITIONS

SITE PerivoltSlot
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END PerivoltSlot

MACRO slot_demo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN slot_demo 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE PerivoltSlot ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.16 2.88 0.16 ;
        RECT 0 7.4 2.88 7.72 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.62 2.88 3.94 ;
    END
  END VDD
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.12 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.9 2.42 1.1 2.62 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.8 2.84 2.3 3.04 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.3 0.5 2.58 3.3 ;
    LAYER Metal2 ;
      RECT 1.5 4.2 2.5 5.1 ;
  END
  PROPERTY slotKind "demo" ;
END slot_demo

MACRO kit_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 1.46 0.62 1.8 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.86 0.64 1.1 3.1 ;
    END
  END Y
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
