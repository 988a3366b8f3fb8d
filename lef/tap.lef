VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 0.960 BY 3.360 ;
  SYMMETRY X Y ;
  SITE amber_a8t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 0.960 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 0.960 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.150 0.780 0.530 ;
      RECT 0.180 2.790 0.780 3.210 ;
  END
END tap
END LIBRARY
