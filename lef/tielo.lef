VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tielo 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE amber_a8t ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.375 1.305 1.825 ;
        RECT 1.030 0.375 1.190 0.635 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.440 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.440 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.520 0.150 0.680 0.630 ;
      RECT 0.990 2.310 1.190 2.985 ;
      RECT 0.520 2.730 0.680 3.210 ;
  END
END tielo
END LIBRARY
