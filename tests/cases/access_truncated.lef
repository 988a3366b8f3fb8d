# The file ends inside PIN VDD.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO access_truncated
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN access_truncated 0 0 ;
  SIZE 0.960 BY 3.360 ;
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
  PIN VDD
