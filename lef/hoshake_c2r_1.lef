# hoshake_c2r_1.lef: written by the hoshake geometry core (geometry/)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hoshake_c2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hoshake_c2r_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.515 1.725 1.725 2.155 ;
        RECT 1.54 1.81 1.7 2.07 ;
        RECT 4.065 1.725 4.275 2.155 ;
        RECT 4.065 1.795 4.42 2.085 ;
        RECT 4.09 1.81 4.25 2.07 ;
      LAYER Metal2 ;
        RECT 1.475 1.795 1.765 2.085 ;
        RECT 1.52 1.84 1.72 2.99 ;
        RECT 1.52 2.79 4.27 2.99 ;
        RECT 4.025 1.795 4.315 2.085 ;
        RECT 4.07 1.84 4.27 2.99 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.905 1.795 2.235 2.085 ;
        RECT 2.025 1.725 2.235 2.155 ;
        RECT 2.05 1.81 2.21 2.07 ;
        RECT 3.555 1.725 3.765 2.155 ;
        RECT 3.58 1.81 3.74 2.07 ;
      LAYER Metal2 ;
        RECT 1.985 1.795 2.275 2.085 ;
        RECT 2.03 1.84 2.23 2.58 ;
        RECT 2.03 2.38 3.76 2.58 ;
        RECT 3.515 1.795 3.805 2.085 ;
        RECT 3.56 1.84 3.76 2.58 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.9 1.4 1.23 1.7 ;
        RECT 0.98 1.52 1.24 1.68 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 1.085 0.365 1.515 ;
        RECT 0.18 0.78 0.34 1.38 ;
        RECT 0.18 0.83 0.34 2.99 ;
        RECT 0.18 1.22 0.56 1.38 ;
        RECT 0.18 1.22 0.64 1.38 ;
        RECT 0.18 2.44 0.34 3.04 ;
        RECT 3.045 1.725 3.255 2.155 ;
        RECT 3.07 1.81 3.23 2.07 ;
      LAYER Metal2 ;
        RECT 0.115 1.155 0.405 1.445 ;
        RECT 0.16 1.2 3.25 1.4 ;
        RECT 3.005 1.795 3.295 2.085 ;
        RECT 3.05 1.2 3.25 2.04 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.775 2.78 0.935 3.04 ;
        RECT 0.775 2.99 0.935 3.78 ;
        RECT 2.305 2.78 2.465 3.04 ;
        RECT 2.305 2.99 2.465 3.78 ;
        RECT 3.835 2.78 3.995 3.04 ;
        RECT 3.835 2.99 3.995 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.775 0 0.935 0.83 ;
        RECT 0.775 0.78 0.935 1.04 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.52 1.63 0.68 1.89 ;
      RECT 0.52 1.68 0.68 2.6 ;
      RECT 0.52 2.44 1.445 2.6 ;
      RECT 1.285 0.44 1.445 0.99 ;
      RECT 1.285 0.44 3.995 0.6 ;
      RECT 1.285 0.78 1.445 1.04 ;
      RECT 1.285 2.44 1.445 2.99 ;
      RECT 1.285 2.44 2.975 2.6 ;
      RECT 1.285 2.78 1.445 3.04 ;
      RECT 2.56 0.78 2.72 1.04 ;
      RECT 2.56 0.83 2.72 2.6 ;
      RECT 2.815 2.44 2.975 2.99 ;
      RECT 2.815 2.78 2.975 3.04 ;
      RECT 3.325 0.78 3.485 1.04 ;
      RECT 3.325 0.83 3.485 1.38 ;
      RECT 3.325 1.22 4.505 1.38 ;
      RECT 3.325 2.44 3.485 2.99 ;
      RECT 3.325 2.44 4.505 2.6 ;
      RECT 3.325 2.78 3.485 3.04 ;
      RECT 3.835 0.44 3.995 0.99 ;
      RECT 3.835 0.78 3.995 1.04 ;
      RECT 4.345 0.78 4.505 1.04 ;
      RECT 4.345 0.83 4.505 1.38 ;
      RECT 4.345 2.44 4.505 2.99 ;
      RECT 4.345 2.78 4.505 3.04 ;
  END
END hoshake_c2r_1

END LIBRARY
