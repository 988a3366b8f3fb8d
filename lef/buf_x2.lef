VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x2 0 0 ;
  SIZE 2.400 BY 3.360 ;
  SYMMETRY X Y ;
  SITE amber_a8t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.345 1.825 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.695 1.785 2.295 ;
        RECT 1.480 0.330 1.640 0.930 ;
        RECT 1.480 2.085 1.640 3.025 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 2.400 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 2.400 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.970 0.150 1.130 0.925 ;
      RECT 1.990 0.150 2.150 0.925 ;
      RECT 0.460 0.330 0.685 0.930 ;
      RECT 0.525 0.930 0.685 1.600 ;
      RECT 1.110 1.550 1.270 1.600 ;
      RECT 0.525 1.600 1.270 1.760 ;
      RECT 0.525 1.760 0.685 2.085 ;
      RECT 1.110 1.760 1.270 1.810 ;
      RECT 0.460 2.085 0.685 3.025 ;
      RECT 0.970 2.090 1.130 3.210 ;
      RECT 1.990 2.090 2.150 3.210 ;
  END
END buf_x2
END LIBRARY
