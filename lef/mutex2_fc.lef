VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO mutex2_fc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mutex2_fc 0 0 ;
  SIZE 7.680 BY 3.360 ;
  SYMMETRY X Y ;
  SITE amber_a8t ;
  PIN R0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 0.695 3.225 1.405 ;
        RECT 2.555 1.180 3.225 1.340 ;
    END
  END R0
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.455 0.695 4.665 1.405 ;
        RECT 4.455 1.180 5.125 1.340 ;
    END
  END R1
  PIN G0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 0.425 7.545 2.905 ;
        RECT 7.270 0.425 7.430 0.685 ;
        RECT 7.270 2.305 7.430 2.905 ;
    END
  END G0
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.425 0.345 2.905 ;
        RECT 0.250 0.425 0.410 0.685 ;
        RECT 0.250 2.305 0.410 2.905 ;
    END
  END G1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 7.680 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 7.680 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.780 0.150 0.940 0.680 ;
      RECT 2.350 0.150 2.510 0.705 ;
      RECT 5.170 0.150 5.330 0.705 ;
      RECT 6.740 0.150 6.900 0.680 ;
      RECT 1.290 0.425 1.450 1.600 ;
      RECT 6.230 0.425 6.390 1.600 ;
      RECT 1.700 0.450 2.000 0.710 ;
      RECT 3.505 0.450 3.665 1.055 ;
      RECT 4.015 0.450 4.175 1.535 ;
      RECT 5.680 0.450 5.980 0.710 ;
      RECT 1.700 0.710 1.860 2.625 ;
      RECT 5.820 0.710 5.980 2.625 ;
      RECT 3.505 1.055 3.825 1.315 ;
      RECT 3.505 1.315 3.665 1.925 ;
      RECT 3.855 1.535 4.175 1.795 ;
      RECT 0.525 1.550 0.685 1.600 ;
      RECT 6.995 1.550 7.155 1.600 ;
      RECT 2.045 1.585 3.325 1.745 ;
      RECT 4.355 1.585 5.635 1.745 ;
      RECT 0.525 1.600 1.450 1.760 ;
      RECT 6.230 1.600 7.155 1.760 ;
      RECT 0.525 1.760 0.685 1.810 ;
      RECT 1.290 1.760 1.450 2.905 ;
      RECT 6.230 1.760 6.390 2.905 ;
      RECT 6.995 1.760 7.155 1.810 ;
      RECT 4.015 1.795 4.175 1.925 ;
      RECT 2.350 1.925 3.665 2.085 ;
      RECT 4.015 1.925 5.330 2.085 ;
      RECT 2.350 2.085 2.510 2.885 ;
      RECT 3.505 2.085 3.665 2.885 ;
      RECT 4.015 2.085 4.175 2.885 ;
      RECT 5.170 2.085 5.330 2.885 ;
      RECT 0.780 2.310 0.940 3.210 ;
      RECT 6.740 2.310 6.900 3.210 ;
      RECT 1.700 2.625 2.000 2.885 ;
      RECT 5.680 2.625 5.980 2.885 ;
      RECT 2.860 2.630 3.020 3.210 ;
      RECT 4.660 2.630 4.820 3.210 ;
  END
END mutex2_fc
END LIBRARY
