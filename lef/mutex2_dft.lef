VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO mutex2_dft
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mutex2_dft 0 0 ;
  SIZE 10.080 BY 3.360 ;
  SYMMETRY X Y ;
  SITE amber_a8t ;
  PIN R0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.975 0.695 4.185 1.405 ;
        RECT 3.895 1.120 4.080 1.380 ;
        RECT 3.815 1.120 3.975 1.380 ;
    END
  END R0
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.895 0.695 6.105 1.405 ;
        RECT 6.000 1.120 6.185 1.380 ;
        RECT 6.105 1.120 6.265 1.380 ;
    END
  END R1
  PIN M
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 0.695 3.225 1.405 ;
        RECT 3.120 1.120 3.385 1.380 ;
        RECT 3.305 1.120 3.465 1.380 ;
        RECT 6.855 0.695 7.065 1.405 ;
        RECT 6.695 1.120 6.960 1.380 ;
        RECT 6.615 1.120 6.775 1.380 ;
    END
  END M
  PIN G0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.335 0.410 3.025 ;
        RECT 0.250 0.335 0.410 0.935 ;
        RECT 0.250 2.425 0.410 3.025 ;
        RECT 0.330 1.170 1.430 1.330 ;
    END
  END G0
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.670 0.335 9.945 3.025 ;
        RECT 9.670 0.335 9.830 0.935 ;
        RECT 9.670 2.425 9.830 3.025 ;
        RECT 8.650 1.170 9.750 1.330 ;
    END
  END G1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 10.080 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 10.080 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.760 0.150 0.920 0.930 ;
      RECT 1.840 0.150 2.000 0.930 ;
      RECT 3.560 0.150 3.720 0.930 ;
      RECT 6.360 0.150 6.520 0.930 ;
      RECT 8.080 0.150 8.240 0.930 ;
      RECT 9.160 0.150 9.320 0.930 ;
      RECT 1.270 0.335 1.430 1.170 ;
      RECT 2.540 0.335 2.700 1.885 ;
      RECT 4.580 0.335 4.740 1.600 ;
      RECT 5.340 0.335 5.500 1.120 ;
      RECT 7.380 0.335 7.540 2.080 ;
      RECT 8.650 0.335 8.810 1.170 ;
      RECT 5.180 1.120 5.500 1.380 ;
      RECT 5.340 1.380 5.500 1.740 ;
      RECT 0.935 1.555 1.255 1.845 ;
      RECT 8.825 1.555 9.145 1.845 ;
      RECT 4.580 1.600 4.900 1.740 ;
      RECT 2.910 1.690 3.070 1.740 ;
      RECT 7.010 1.690 7.170 1.740 ;
      RECT 2.910 1.740 4.900 1.860 ;
      RECT 5.340 1.740 7.170 1.900 ;
      RECT 2.910 1.860 4.740 1.900 ;
      RECT 2.515 1.885 2.725 2.080 ;
      RECT 2.910 1.900 3.070 1.950 ;
      RECT 4.070 1.900 4.230 3.025 ;
      RECT 5.850 1.900 6.010 3.025 ;
      RECT 7.010 1.900 7.170 1.950 ;
      RECT 0.760 2.080 2.725 2.175 ;
      RECT 7.380 2.080 9.320 2.240 ;
      RECT 4.580 2.090 4.740 3.210 ;
      RECT 5.340 2.090 5.500 3.210 ;
      RECT 3.155 2.130 3.365 2.585 ;
      RECT 6.715 2.130 6.925 2.585 ;
      RECT 0.760 2.175 2.700 2.240 ;
      RECT 0.760 2.240 0.920 3.025 ;
      RECT 2.540 2.240 2.700 3.025 ;
      RECT 7.380 2.240 7.540 2.705 ;
      RECT 9.160 2.240 9.320 3.025 ;
      RECT 1.840 2.430 2.000 3.210 ;
      RECT 8.080 2.430 8.240 3.210 ;
      RECT 3.560 2.680 3.720 3.210 ;
      RECT 6.360 2.680 6.520 3.210 ;
      RECT 7.355 2.705 7.565 2.995 ;
      RECT 7.380 2.995 7.540 3.025 ;
    LAYER Metal2 ;
      RECT 0.995 1.555 1.195 2.750 ;
      RECT 8.885 1.555 9.085 1.930 ;
      RECT 2.520 1.885 2.720 1.930 ;
      RECT 2.520 1.930 9.085 2.130 ;
      RECT 2.520 2.130 2.720 2.175 ;
      RECT 3.115 2.340 6.965 2.540 ;
      RECT 0.995 2.750 7.605 2.950 ;
  END
END mutex2_dft
END LIBRARY
