# access_two_points in the form of the kit's cell LEF: property definitions, a site of the library,
# NETEXPR on the rails, antenna figures on the pin and a PROPERTY of the macro. Pin A offers two points.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE  amber_a8t
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.36 ;
END  amber_a8t

MACRO access_kit_form
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN access_kit_form 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE amber_a8t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0845 LAYER Metal1 ;
      ANTENNAPARTIALMETALAREA 0.1491 LAYER Metal1 ;
      ANTENNAPARTIALCUTAREA 0.0361 LAYER Via1 ;
      ANTENNAMAXAREACAR 1.764 LAYER Metal1 ;
      ANTENNAMAXCUTCAR 0.2619 LAYER Via1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.345 1.825 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 0.96 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    ANTENNADIFFAREA 0.2992 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 0.96 0.15 ;
    END
  END VSS
  PROPERTY CatenaDesignType "deviceLevel" ;
END access_kit_form

END LIBRARY
