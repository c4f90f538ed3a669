# hoshake_c2r_1.lef: written by the hoshake geometry core (geometry/)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hoshake_c2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hoshake_c2r_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.351 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.96 1.45 5.015 1.69 ;
        RECT 3.02 1.69 5.015 1.81 ;
        RECT 3.02 1.81 4.81 1.85 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.351 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 2.03 4.3 2.07 ;
        RECT 2.51 2.07 5.015 2.19 ;
        RECT 3.69 2.19 5.015 2.4 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.312 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.49 1.69 1.75 1.73 ;
        RECT 1.2 1.73 2.33 2.06 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.714 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.265 0.5 0.425 1.28 ;
        RECT 0.265 1.28 1.14 1.35 ;
        RECT 0.265 1.35 3.78 1.51 ;
        RECT 0.265 1.51 0.425 3.28 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 3.02 0.935 3.56 ;
        RECT 2.05 3.02 2.21 3.56 ;
        RECT 4.345 3.02 4.505 3.56 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.775 0.22 0.935 1.1 ;
        RECT 1.795 0.22 1.955 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.28 0.4 2.49 0.83 ;
      RECT 3.3 0.4 3.51 0.83 ;
      RECT 3.81 0.4 4.02 0.83 ;
      RECT 1.285 0.5 1.445 1.01 ;
      RECT 2.815 0.5 2.975 1.01 ;
      RECT 4.855 0.5 5.015 1.01 ;
      RECT 1.285 1.01 5.015 1.17 ;
      RECT 0.62 1.69 0.78 2.37 ;
      RECT 0.62 2.37 3.485 2.52 ;
      RECT 0.62 2.52 3.51 2.53 ;
      RECT 1.285 2.53 1.445 3.28 ;
      RECT 3.3 2.53 3.51 2.95 ;
      RECT 3.835 2.68 5.015 2.84 ;
      RECT 3.835 2.84 3.995 3.28 ;
      RECT 4.855 2.84 5.015 3.28 ;
      RECT 3.325 2.95 3.485 3.28 ;
    LAYER Metal2 ;
      RECT 2.24 0.47 2.53 0.515 ;
      RECT 3.26 0.47 3.55 0.515 ;
      RECT 3.77 0.47 4.06 0.76 ;
      RECT 2.24 0.515 3.55 0.715 ;
      RECT 2.24 0.715 2.53 0.76 ;
      RECT 3.26 0.715 3.55 0.76 ;
      RECT 3.815 0.76 4.015 1 ;
      RECT 3.305 1 4.015 1.2 ;
      RECT 3.305 1.2 3.505 2.59 ;
      RECT 3.26 2.59 3.55 2.88 ;
  END
END hoshake_c2r_1

END LIBRARY
