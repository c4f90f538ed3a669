# hoshake_ac2p_1.lef: written by the hoshake geometry core (geometry/)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hoshake_ac2p_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hoshake_ac2p_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1.52 1.61 2.02 ;
        RECT 1.405 1.86 1.665 2.02 ;
    END
  END A
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.86 0.645 2.02 ;
        RECT 0.4 1.52 0.62 2.02 ;
    END
  END P
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.86 1.155 2.02 ;
        RECT 0.92 1.725 1.13 2.155 ;
        RECT 2.705 1.725 2.915 2.155 ;
        RECT 2.725 1.52 2.96 2.3 ;
        RECT 2.73 0.74 2.89 1.34 ;
        RECT 2.73 0.79 2.89 2.99 ;
        RECT 2.73 2.44 2.89 3.04 ;
      LAYER Metal2 ;
        RECT 0.88 1.795 1.17 2.085 ;
        RECT 0.925 1.84 2.91 2.04 ;
        RECT 2.665 1.795 2.955 2.085 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.18 2.78 0.34 3.04 ;
        RECT 0.18 2.99 0.34 3.78 ;
        RECT 1.965 2.78 2.125 3.04 ;
        RECT 1.965 2.99 2.125 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.69 0 0.85 0.79 ;
        RECT 0.69 0.74 0.85 1 ;
        RECT 2.22 0 2.38 0.79 ;
        RECT 2.22 0.74 2.38 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.74 0.34 1 ;
      RECT 0.18 0.79 0.34 1.34 ;
      RECT 0.18 1.18 1.36 1.34 ;
      RECT 1.2 0.74 1.36 1 ;
      RECT 1.2 0.79 1.36 1.34 ;
      RECT 1.2 2.44 1.36 2.99 ;
      RECT 1.2 2.44 2.125 2.6 ;
      RECT 1.2 2.78 1.36 3.04 ;
      RECT 1.71 0.74 1.87 1 ;
      RECT 1.71 0.79 1.87 1.34 ;
      RECT 1.71 1.18 2.125 1.34 ;
      RECT 1.965 1.18 2.125 2.6 ;
      RECT 1.965 1.47 2.125 1.73 ;
  END
END hoshake_ac2p_1

END LIBRARY
