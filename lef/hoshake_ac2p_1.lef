# hoshake_ac2p_1.lef: written by the hoshake geometry core (geometry/)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hoshake_ac2p_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hoshake_ac2p_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 1.4 0.66 2.3 ;
    END
  END A
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3016 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.69 1.28 2.19 1.74 ;
    END
  END P
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.665 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.9 0.5 4.06 1.28 ;
        RECT 3.9 1.28 4.44 1.52 ;
        RECT 3.085 1.52 4.44 1.68 ;
        RECT 3.9 1.68 4.44 2.16 ;
        RECT 3.9 2.16 4.06 3.28 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.41 2.34 4.57 3.56 ;
        RECT 0.33 2.68 0.49 3.56 ;
        RECT 1.35 2.68 1.51 3.56 ;
        RECT 3.39 2.68 3.55 3.56 ;
        RECT 1.86 3.02 2.02 3.56 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1.86 0.22 2.02 1.1 ;
        RECT 3.135 0.22 3.295 0.76 ;
        RECT 4.41 0.22 4.57 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.33 0.5 0.49 0.585 ;
      RECT 0.84 0.5 1 2.26 ;
      RECT 1.35 0.5 1.51 0.585 ;
      RECT 2.37 0.5 2.53 1.92 ;
      RECT 0.305 0.585 0.515 1.015 ;
      RECT 1.325 0.585 1.535 1.015 ;
      RECT 0.33 1.015 0.49 1.1 ;
      RECT 1.35 1.015 1.51 1.92 ;
      RECT 1.35 1.92 2.53 2.08 ;
      RECT 3.46 1.95 3.62 2.26 ;
      RECT 0.84 2.26 3.62 2.42 ;
      RECT 0.84 2.42 1 3.28 ;
      RECT 2.88 2.42 3.04 3.28 ;
    LAYER Metal2 ;
      RECT 0.265 0.655 0.555 0.7 ;
      RECT 1.285 0.655 1.575 0.7 ;
      RECT 0.265 0.7 1.575 0.9 ;
      RECT 0.265 0.9 0.555 0.945 ;
      RECT 1.285 0.9 1.575 0.945 ;
  END
END hoshake_ac2p_1

END LIBRARY
