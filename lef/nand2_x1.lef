VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO nand2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nand2_x1 0 0 ;
  SIZE 1.920 BY 3.360 ;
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
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.115 1.305 1.825 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.695 0.825 2.295 ;
        RECT 0.250 0.330 0.410 0.930 ;
        RECT 0.250 0.695 0.825 0.930 ;
        RECT 0.760 2.085 0.920 3.025 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.270 0.150 1.430 0.925 ;
      RECT 0.250 2.090 0.410 3.210 ;
      RECT 1.270 2.090 1.430 3.210 ;
  END
END nand2_x1
END LIBRARY
