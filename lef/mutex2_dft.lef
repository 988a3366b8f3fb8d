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
        RECT 3.835 1.120 4.080 1.380 ;
        RECT 3.755 1.120 3.915 1.380 ;
    END
  END R0
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.895 0.695 6.105 1.405 ;
        RECT 6.000 1.120 6.245 1.380 ;
        RECT 6.165 1.120 6.325 1.380 ;
    END
  END R1
  PIN M
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 0.695 3.225 1.405 ;
        RECT 3.120 1.120 3.325 1.380 ;
        RECT 3.245 1.120 3.405 1.380 ;
        RECT 6.855 0.695 7.065 1.405 ;
        RECT 6.755 1.120 6.960 1.380 ;
        RECT 6.675 1.120 6.835 1.380 ;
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
      RECT 1.780 0.150 1.940 0.930 ;
      RECT 3.500 0.150 3.660 0.930 ;
      RECT 6.420 0.150 6.580 0.930 ;
      RECT 8.140 0.150 8.300 0.930 ;
      RECT 9.160 0.150 9.320 0.930 ;
      RECT 1.270 0.335 1.430 1.170 ;
      RECT 2.480 0.335 2.640 1.885 ;
      RECT 4.520 0.335 4.680 1.600 ;
      RECT 5.400 0.335 5.560 1.120 ;
      RECT 7.440 0.335 7.600 2.080 ;
      RECT 8.650 0.335 8.810 1.170 ;
      RECT 5.240 1.120 5.560 1.380 ;
      RECT 5.400 1.380 5.560 1.740 ;
      RECT 0.935 1.555 1.255 1.845 ;
      RECT 8.825 1.555 9.145 1.845 ;
      RECT 4.520 1.600 4.840 1.740 ;
      RECT 2.850 1.690 3.010 1.740 ;
      RECT 7.070 1.690 7.230 1.740 ;
      RECT 2.850 1.740 4.840 1.860 ;
      RECT 5.400 1.740 7.230 1.900 ;
      RECT 2.850 1.860 4.680 1.900 ;
      RECT 2.455 1.885 2.665 2.080 ;
      RECT 2.850 1.900 3.010 1.950 ;
      RECT 4.010 1.900 4.170 3.025 ;
      RECT 5.910 1.900 6.070 3.025 ;
      RECT 7.070 1.900 7.230 1.950 ;
      RECT 0.760 2.080 2.665 2.175 ;
      RECT 7.440 2.080 9.320 2.240 ;
      RECT 4.520 2.090 4.680 3.210 ;
      RECT 5.400 2.090 5.560 3.210 ;
      RECT 3.095 2.130 3.305 2.585 ;
      RECT 6.775 2.130 6.985 2.585 ;
      RECT 0.760 2.175 2.640 2.240 ;
      RECT 0.760 2.240 0.920 3.025 ;
      RECT 2.480 2.240 2.640 3.025 ;
      RECT 7.440 2.240 7.600 2.705 ;
      RECT 9.160 2.240 9.320 3.025 ;
      RECT 1.780 2.430 1.940 3.210 ;
      RECT 8.140 2.430 8.300 3.210 ;
      RECT 3.500 2.680 3.660 3.210 ;
      RECT 6.420 2.680 6.580 3.210 ;
      RECT 7.415 2.705 7.625 2.995 ;
      RECT 7.440 2.995 7.600 3.025 ;
    LAYER Metal2 ;
      RECT 0.995 1.555 1.195 2.750 ;
      RECT 8.885 1.555 9.085 1.930 ;
      RECT 2.460 1.885 2.660 1.930 ;
      RECT 2.460 1.930 9.085 2.130 ;
      RECT 2.460 2.130 2.660 2.175 ;
      RECT 3.055 2.340 7.025 2.540 ;
      RECT 0.995 2.750 7.665 2.950 ;
  END
END mutex2_dft
END LIBRARY
