# Pin A has one via spot, 0.240,1.260, whose Metal2 stub lies 0.205 um from a Metal2 obstruction, 5 nm short of M2.b.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO access_metal2_near
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN access_metal2_near 0 0 ;
  SIZE 0.960 BY 3.360 ;
  SYMMETRY X Y ;
  SITE amber_a8t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.345 1.405 ;
    END
  END A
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
    LAYER Metal2 ;
      RECT 0.545 0.900 0.745 1.620 ;
  END
END access_metal2_near
END LIBRARY
