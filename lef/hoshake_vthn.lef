# hoshake_vthn.lef: written by the hoshake geometry core (geometry/)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hoshake_vthn
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hoshake_vthn 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.19 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.71 0.5 1.21 0.9 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.13 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.3 1.545 1.7 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.37 0.22 0.53 0.76 ;
        RECT 1.39 0.22 1.55 0.76 ;
    END
  END VSS
END hoshake_vthn

END LIBRARY
