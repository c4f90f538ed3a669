# hoshake_mutex2_1.lef: written by the hoshake geometry core (geometry/)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hoshake_mutex2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hoshake_mutex2_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.675 1.75 3.175 2.16 ;
    END
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.145 1.28 1.645 1.65 ;
    END
  END R2
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 0.5 0.455 1.28 ;
        RECT 0.295 1.28 0.625 2.16 ;
        RECT 0.295 2.16 0.455 3.28 ;
    END
  END G1
  PIN G2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.865 0.5 4.025 1.28 ;
        RECT 3.695 1.28 4.025 2.16 ;
        RECT 3.865 2.16 4.025 3.28 ;
    END
  END G2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.315 2.68 1.475 3.56 ;
        RECT 2.845 2.68 3.005 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.805 0.22 0.965 0.76 ;
        RECT 3.355 0.22 3.515 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.825 0.5 1.985 0.94 ;
      RECT 2.335 0.5 2.495 0.94 ;
      RECT 0.805 0.94 1.985 1.1 ;
      RECT 2.335 0.94 3.515 1.1 ;
      RECT 0.805 1.1 0.965 2.34 ;
      RECT 1.825 1.1 1.985 1.36 ;
      RECT 3.355 1.1 3.515 2.34 ;
      RECT 3.015 1.31 3.175 1.36 ;
      RECT 1.825 1.36 3.175 1.52 ;
      RECT 3.015 1.52 3.175 1.57 ;
      RECT 1.145 1.83 1.305 1.88 ;
      RECT 1.145 1.88 2.495 2.04 ;
      RECT 1.145 2.04 1.305 2.09 ;
      RECT 2.335 2.04 2.495 2.34 ;
      RECT 0.805 2.34 1.985 2.5 ;
      RECT 2.335 2.34 3.515 2.5 ;
      RECT 0.805 2.5 0.965 3.28 ;
      RECT 1.825 2.5 1.985 3.28 ;
      RECT 2.335 2.5 2.495 3.28 ;
      RECT 3.355 2.5 3.515 3.28 ;
  END
END hoshake_mutex2_1

END LIBRARY
