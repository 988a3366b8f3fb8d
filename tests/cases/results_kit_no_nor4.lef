# Sizes in the kit LEF's form: a SITE with its own SIZE, property definitions, pins, ports and OBS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.5 BY 3.0 ;
END  CoreSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sg13g2_inv_1 0 0 ;
  SIZE 1.5 BY 3.0 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.5 0.6 1.8 ;
    END
  END A
  PROPERTY CatenaDesignType "deviceLevel" ;
END sg13g2_inv_1

MACRO sg13g2_nand2_1
  CLASS CORE ;
  SIZE 2.0 BY 3.0 ;
  SITE CoreSite ;
  OBS
    LAYER Metal1 ;
      RECT 0.2 0.5 0.4 1.0 ;
  END
END sg13g2_nand2_1


END LIBRARY
