VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x1 0 0 ;
  SIZE 1.440 BY 3.360 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.330 1.305 3.025 ;
        RECT 1.030 0.330 1.190 0.930 ;
        RECT 1.030 2.085 1.190 3.025 ;
    END
  END Y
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
      RECT 0.520 0.150 0.680 0.925 ;
      RECT 0.520 2.090 0.680 3.210 ;
  END
END inv_x1
END LIBRARY
