# hoshake_hbctl_1.lef: written by the hoshake geometry core (geometry/)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hoshake_hbctl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hoshake_hbctl_1 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN RIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.377 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.02 1.37 7.83 1.69 ;
        RECT 6.08 1.69 7.83 1.79 ;
        RECT 6.08 1.79 7.36 1.85 ;
    END
  END RIN
  PIN AOUT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.01 1.37 8.755 1.79 ;
        RECT 8.48 1.79 8.74 1.85 ;
    END
  END AOUT
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3445 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.1 1.69 5.02 2.08 ;
    END
  END RESET_B
  PIN ROUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.795 0.5 1.955 1.49 ;
        RECT 1.77 1.49 2.535 1.91 ;
        RECT 1.795 1.91 1.955 3.28 ;
    END
  END ROUT
  PIN AIN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.815 0.5 2.975 1.49 ;
        RECT 2.715 1.49 3.065 1.91 ;
        RECT 2.815 1.91 2.975 3.28 ;
    END
  END AIN
  PIN EN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 0.5 0.935 1.49 ;
        RECT 0.285 1.49 1.17 1.91 ;
        RECT 0.775 1.91 0.935 3.28 ;
    END
  END EN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.265 2.34 0.425 3.56 ;
        RECT 1.285 2.34 1.445 3.56 ;
        RECT 2.305 2.34 2.465 3.56 ;
        RECT 8.425 2.68 8.585 3.56 ;
        RECT 3.835 3.02 3.995 3.56 ;
        RECT 5.11 3.02 5.27 3.56 ;
        RECT 7.405 3.02 7.565 3.56 ;
        RECT 0 3.56 9.6 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0.265 0.22 0.425 1.1 ;
        RECT 1.285 0.22 1.445 1.1 ;
        RECT 2.305 0.22 2.465 1.1 ;
        RECT 3.835 0.22 3.995 1.1 ;
        RECT 4.855 0.22 5.015 0.76 ;
        RECT 8.425 0.22 8.585 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.34 0.4 5.55 0.83 ;
      RECT 6.36 0.4 6.57 0.83 ;
      RECT 6.87 0.4 7.08 0.83 ;
      RECT 3.325 0.5 3.485 0.685 ;
      RECT 4.345 0.5 4.505 1.01 ;
      RECT 5.875 0.5 6.035 1.01 ;
      RECT 7.915 0.5 8.075 1.01 ;
      RECT 8.935 0.5 9.095 2.03 ;
      RECT 3.3 0.685 3.51 1.115 ;
      RECT 4.345 1.01 8.075 1.17 ;
      RECT 3.325 1.115 3.485 1.35 ;
      RECT 1.35 1.285 1.56 1.37 ;
      RECT 3.325 1.35 6.84 1.51 ;
      RECT 1.35 1.37 1.59 1.63 ;
      RECT 3.325 1.51 3.485 3.28 ;
      RECT 1.35 1.63 1.56 1.715 ;
      RECT 3.68 1.78 3.84 2.37 ;
      RECT 5.57 2.03 9.095 2.19 ;
      RECT 8.935 2.19 9.095 3.28 ;
      RECT 3.68 2.37 6.545 2.52 ;
      RECT 6.895 2.37 8.075 2.53 ;
      RECT 3.68 2.52 6.57 2.53 ;
      RECT 4.345 2.53 4.505 3.28 ;
      RECT 6.36 2.53 6.57 2.95 ;
      RECT 6.895 2.53 7.055 3.28 ;
      RECT 7.915 2.53 8.075 3.28 ;
      RECT 6.385 2.95 6.545 3.28 ;
    LAYER Metal2 ;
      RECT 5.3 0.47 5.59 0.515 ;
      RECT 6.32 0.47 6.61 0.515 ;
      RECT 6.83 0.47 7.12 0.76 ;
      RECT 5.3 0.515 6.61 0.715 ;
      RECT 5.3 0.715 5.59 0.76 ;
      RECT 6.32 0.715 6.61 0.76 ;
      RECT 3.26 0.755 3.55 0.8 ;
      RECT 6.875 0.76 7.075 0.97 ;
      RECT 1.355 0.8 3.55 1 ;
      RECT 6.365 0.97 7.075 1.17 ;
      RECT 1.355 1 1.555 1.355 ;
      RECT 3.26 1 3.55 1.045 ;
      RECT 6.365 1.17 6.565 2.59 ;
      RECT 1.31 1.355 1.6 1.645 ;
      RECT 6.32 2.59 6.61 2.88 ;
  END
END hoshake_hbctl_1

END LIBRARY
