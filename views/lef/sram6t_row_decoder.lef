VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram6t_row_decoder
  CLASS BLOCK ;
  ORIGIN 7.210 23.750 ;
  FOREIGN sram6t_row_decoder -7.210 -23.750 ;
  SIZE 7.210 BY 61.750 ;
  SYMMETRY X Y ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.165 -23.750 -6.965 -11.980 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -6.755 -23.750 -6.555 -11.980 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.165 -11.770 -6.965 0.000 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -6.755 -11.770 -6.555 0.000 ;
    END
  END A3
  PIN WLEN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -5.525 -9.500 -5.325 0.000 ;
    END
  END WLEN
  PIN WL0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 0.140 0.000 0.340 ;
    END
  END WL0
  PIN WL1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 4.410 0.000 4.610 ;
    END
  END WL1
  PIN WL2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 4.890 0.000 5.090 ;
    END
  END WL2
  PIN WL3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 9.160 0.000 9.360 ;
    END
  END WL3
  PIN WL4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 9.640 0.000 9.840 ;
    END
  END WL4
  PIN WL5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 13.910 0.000 14.110 ;
    END
  END WL5
  PIN WL6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 14.390 0.000 14.590 ;
    END
  END WL6
  PIN WL7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 18.660 0.000 18.860 ;
    END
  END WL7
  PIN WL8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 19.140 0.000 19.340 ;
    END
  END WL8
  PIN WL9
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 23.410 0.000 23.610 ;
    END
  END WL9
  PIN WL10
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 23.890 0.000 24.090 ;
    END
  END WL10
  PIN WL11
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 28.160 0.000 28.360 ;
    END
  END WL11
  PIN WL12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 28.640 0.000 28.840 ;
    END
  END WL12
  PIN WL13
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 32.910 0.000 33.110 ;
    END
  END WL13
  PIN WL14
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 33.390 0.000 33.590 ;
    END
  END WL14
  PIN WL15
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.005 37.660 0.000 37.860 ;
    END
  END WL15
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -7.210 -21.475 -0.910 -21.275 ;
        RECT -7.210 -16.725 -0.910 -16.525 ;
        RECT -7.210 -11.975 -0.910 -11.775 ;
        RECT -7.210 -7.225 -0.910 -7.025 ;
        RECT -7.210 -2.475 -0.910 -2.275 ;
        RECT -7.210 2.275 -0.910 2.475 ;
        RECT -7.210 7.025 -0.910 7.225 ;
        RECT -7.210 11.775 -0.910 11.975 ;
        RECT -7.210 16.525 -0.910 16.725 ;
        RECT -7.210 21.275 -0.910 21.475 ;
        RECT -7.210 26.025 -0.910 26.225 ;
        RECT -7.210 30.775 -0.910 30.975 ;
        RECT -7.210 35.525 -0.910 35.725 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -7.210 -23.095 -0.910 -22.895 ;
        RECT -7.210 -19.855 -0.910 -19.655 ;
        RECT -7.210 -18.345 -0.910 -18.145 ;
        RECT -7.210 -15.105 -0.910 -14.905 ;
        RECT -7.210 -13.595 -0.910 -13.395 ;
        RECT -7.210 -10.355 -0.910 -10.155 ;
        RECT -7.210 -8.845 -0.910 -8.645 ;
        RECT -7.210 -5.605 -0.910 -5.405 ;
        RECT -7.210 -4.095 -0.910 -3.895 ;
        RECT -7.210 -0.855 -0.910 -0.655 ;
        RECT -7.210 0.655 -0.910 0.855 ;
        RECT -7.210 3.895 -0.910 4.095 ;
        RECT -7.210 5.405 -0.910 5.605 ;
        RECT -7.210 8.645 -0.910 8.845 ;
        RECT -7.210 10.155 -0.910 10.355 ;
        RECT -7.210 13.395 -0.910 13.595 ;
        RECT -7.210 14.905 -0.910 15.105 ;
        RECT -7.210 18.145 -0.910 18.345 ;
        RECT -7.210 19.655 -0.910 19.855 ;
        RECT -7.210 22.895 -0.910 23.095 ;
        RECT -7.210 24.405 -0.910 24.605 ;
        RECT -7.210 27.645 -0.910 27.845 ;
        RECT -7.210 29.155 -0.910 29.355 ;
        RECT -7.210 32.395 -0.910 32.595 ;
        RECT -7.210 33.905 -0.910 34.105 ;
        RECT -7.210 37.145 -0.910 37.345 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -6.120 -23.625 -5.960 -23.365 ;
      RECT -6.120 -23.115 -5.960 -22.855 ;
      RECT -6.120 -22.015 -5.960 -21.755 ;
      RECT -6.120 -21.505 -5.960 -21.245 ;
      RECT -6.780 -22.690 -6.305 -22.480 ;
      RECT -6.120 -23.625 -5.330 -23.365 ;
      RECT -6.120 -22.015 -5.330 -21.755 ;
      RECT -5.540 -23.625 -5.330 -21.755 ;
      RECT -6.210 -23.185 -5.935 -22.850 ;
      RECT -6.185 -21.480 -5.895 -21.270 ;
      RECT -6.780 -22.690 -6.490 -22.480 ;
      RECT -2.340 -23.625 -2.180 -23.365 ;
      RECT -2.340 -23.115 -2.180 -22.855 ;
      RECT -2.340 -22.015 -2.180 -21.755 ;
      RECT -2.340 -21.505 -2.180 -21.245 ;
      RECT -3.000 -23.615 -2.525 -23.405 ;
      RECT -2.340 -23.625 -1.550 -23.365 ;
      RECT -2.340 -22.015 -1.550 -21.755 ;
      RECT -1.760 -23.625 -1.550 -21.755 ;
      RECT -2.430 -23.185 -2.155 -22.850 ;
      RECT -2.405 -21.480 -2.115 -21.270 ;
      RECT -3.000 -23.615 -2.710 -23.405 ;
      RECT -6.120 -9.885 -5.960 -9.625 ;
      RECT -6.120 -10.395 -5.960 -10.135 ;
      RECT -6.120 -11.495 -5.960 -11.235 ;
      RECT -6.120 -12.005 -5.960 -11.745 ;
      RECT -6.780 -10.770 -6.305 -10.560 ;
      RECT -6.120 -9.885 -5.330 -9.625 ;
      RECT -6.120 -11.495 -5.330 -11.235 ;
      RECT -5.540 -11.495 -5.330 -9.625 ;
      RECT -6.210 -10.400 -5.935 -10.065 ;
      RECT -6.185 -11.980 -5.895 -11.770 ;
      RECT -6.780 -10.770 -6.490 -10.560 ;
      RECT -2.340 -9.885 -2.180 -9.625 ;
      RECT -2.340 -10.395 -2.180 -10.135 ;
      RECT -2.340 -11.495 -2.180 -11.235 ;
      RECT -2.340 -12.005 -2.180 -11.745 ;
      RECT -3.000 -9.845 -2.525 -9.635 ;
      RECT -2.340 -9.885 -1.550 -9.625 ;
      RECT -2.340 -11.495 -1.550 -11.235 ;
      RECT -1.760 -11.495 -1.550 -9.625 ;
      RECT -2.430 -10.400 -2.155 -10.065 ;
      RECT -2.405 -11.980 -2.115 -11.770 ;
      RECT -3.000 -9.845 -2.710 -9.635 ;
      RECT -6.120 -19.385 -5.960 -19.125 ;
      RECT -6.120 -19.895 -5.960 -19.635 ;
      RECT -6.120 -20.995 -5.960 -20.735 ;
      RECT -6.120 -21.505 -5.960 -21.245 ;
      RECT -5.120 -19.385 -4.960 -19.125 ;
      RECT -5.120 -19.895 -4.960 -19.635 ;
      RECT -5.120 -20.995 -4.960 -20.735 ;
      RECT -5.120 -21.505 -4.960 -21.245 ;
      RECT -4.110 -19.385 -3.950 -19.125 ;
      RECT -4.110 -19.895 -3.950 -19.635 ;
      RECT -3.970 -20.995 -3.810 -20.735 ;
      RECT -3.970 -21.505 -3.810 -21.245 ;
      RECT -6.780 -20.680 -6.305 -20.470 ;
      RECT -5.780 -20.270 -5.305 -20.060 ;
      RECT -4.780 -20.420 -4.305 -20.210 ;
      RECT -6.120 -19.385 -4.960 -19.125 ;
      RECT -5.120 -19.895 -4.330 -19.635 ;
      RECT -6.120 -20.995 -4.330 -20.735 ;
      RECT -4.540 -20.995 -4.330 -19.635 ;
      RECT -4.110 -19.385 -3.235 -19.125 ;
      RECT -3.970 -20.995 -3.235 -20.735 ;
      RECT -3.445 -20.995 -3.235 -19.095 ;
      RECT -6.210 -19.900 -5.935 -19.565 ;
      RECT -4.135 -19.900 -3.860 -19.565 ;
      RECT -6.185 -21.480 -5.895 -21.270 ;
      RECT -5.185 -21.480 -4.895 -21.270 ;
      RECT -4.035 -21.480 -3.745 -21.270 ;
      RECT -6.780 -20.680 -6.490 -20.470 ;
      RECT -5.780 -20.270 -5.490 -20.060 ;
      RECT -3.485 -19.345 -3.195 -19.135 ;
      RECT -6.120 -18.875 -5.960 -18.615 ;
      RECT -6.120 -18.365 -5.960 -18.105 ;
      RECT -6.120 -17.265 -5.960 -17.005 ;
      RECT -6.120 -16.755 -5.960 -16.495 ;
      RECT -5.120 -18.875 -4.960 -18.615 ;
      RECT -5.120 -18.365 -4.960 -18.105 ;
      RECT -5.120 -17.265 -4.960 -17.005 ;
      RECT -5.120 -16.755 -4.960 -16.495 ;
      RECT -4.110 -18.875 -3.950 -18.615 ;
      RECT -4.110 -18.365 -3.950 -18.105 ;
      RECT -3.970 -17.265 -3.810 -17.005 ;
      RECT -3.970 -16.755 -3.810 -16.495 ;
      RECT -6.780 -17.530 -6.305 -17.320 ;
      RECT -5.780 -17.940 -5.305 -17.730 ;
      RECT -4.780 -17.790 -4.305 -17.580 ;
      RECT -6.120 -18.875 -4.960 -18.615 ;
      RECT -5.120 -18.365 -4.330 -18.105 ;
      RECT -6.120 -17.265 -4.330 -17.005 ;
      RECT -4.540 -18.365 -4.330 -17.005 ;
      RECT -4.110 -18.875 -3.235 -18.615 ;
      RECT -3.970 -17.265 -3.235 -17.005 ;
      RECT -3.445 -18.905 -3.235 -17.005 ;
      RECT -6.210 -18.435 -5.935 -18.100 ;
      RECT -4.135 -18.435 -3.860 -18.100 ;
      RECT -6.185 -16.730 -5.895 -16.520 ;
      RECT -5.185 -16.730 -4.895 -16.520 ;
      RECT -4.035 -16.730 -3.745 -16.520 ;
      RECT -6.780 -17.530 -6.490 -17.320 ;
      RECT -5.780 -17.940 -5.490 -17.730 ;
      RECT -3.485 -18.865 -3.195 -18.655 ;
      RECT -6.120 -14.635 -5.960 -14.375 ;
      RECT -6.120 -15.145 -5.960 -14.885 ;
      RECT -6.120 -16.245 -5.960 -15.985 ;
      RECT -6.120 -16.755 -5.960 -16.495 ;
      RECT -5.120 -14.635 -4.960 -14.375 ;
      RECT -5.120 -15.145 -4.960 -14.885 ;
      RECT -5.120 -16.245 -4.960 -15.985 ;
      RECT -5.120 -16.755 -4.960 -16.495 ;
      RECT -4.110 -14.635 -3.950 -14.375 ;
      RECT -4.110 -15.145 -3.950 -14.885 ;
      RECT -3.970 -16.245 -3.810 -15.985 ;
      RECT -3.970 -16.755 -3.810 -16.495 ;
      RECT -6.780 -15.930 -6.305 -15.720 ;
      RECT -5.780 -15.520 -5.305 -15.310 ;
      RECT -4.780 -15.670 -4.305 -15.460 ;
      RECT -6.120 -14.635 -4.960 -14.375 ;
      RECT -5.120 -15.145 -4.330 -14.885 ;
      RECT -6.120 -16.245 -4.330 -15.985 ;
      RECT -4.540 -16.245 -4.330 -14.885 ;
      RECT -4.110 -14.635 -3.235 -14.375 ;
      RECT -3.970 -16.245 -3.235 -15.985 ;
      RECT -3.445 -16.245 -3.235 -14.345 ;
      RECT -6.210 -15.150 -5.935 -14.815 ;
      RECT -4.135 -15.150 -3.860 -14.815 ;
      RECT -6.185 -16.730 -5.895 -16.520 ;
      RECT -5.185 -16.730 -4.895 -16.520 ;
      RECT -4.035 -16.730 -3.745 -16.520 ;
      RECT -6.780 -15.930 -6.490 -15.720 ;
      RECT -5.780 -15.520 -5.490 -15.310 ;
      RECT -3.485 -14.595 -3.195 -14.385 ;
      RECT -6.120 -14.125 -5.960 -13.865 ;
      RECT -6.120 -13.615 -5.960 -13.355 ;
      RECT -6.120 -12.515 -5.960 -12.255 ;
      RECT -6.120 -12.005 -5.960 -11.745 ;
      RECT -5.120 -14.125 -4.960 -13.865 ;
      RECT -5.120 -13.615 -4.960 -13.355 ;
      RECT -5.120 -12.515 -4.960 -12.255 ;
      RECT -5.120 -12.005 -4.960 -11.745 ;
      RECT -4.110 -14.125 -3.950 -13.865 ;
      RECT -4.110 -13.615 -3.950 -13.355 ;
      RECT -3.970 -12.515 -3.810 -12.255 ;
      RECT -3.970 -12.005 -3.810 -11.745 ;
      RECT -6.780 -12.780 -6.305 -12.570 ;
      RECT -5.780 -13.190 -5.305 -12.980 ;
      RECT -4.780 -13.040 -4.305 -12.830 ;
      RECT -6.120 -14.125 -4.960 -13.865 ;
      RECT -5.120 -13.615 -4.330 -13.355 ;
      RECT -6.120 -12.515 -4.330 -12.255 ;
      RECT -4.540 -13.615 -4.330 -12.255 ;
      RECT -4.110 -14.125 -3.235 -13.865 ;
      RECT -3.970 -12.515 -3.235 -12.255 ;
      RECT -3.445 -14.155 -3.235 -12.255 ;
      RECT -6.210 -13.685 -5.935 -13.350 ;
      RECT -4.135 -13.685 -3.860 -13.350 ;
      RECT -6.185 -11.980 -5.895 -11.770 ;
      RECT -5.185 -11.980 -4.895 -11.770 ;
      RECT -4.035 -11.980 -3.745 -11.770 ;
      RECT -6.780 -12.780 -6.490 -12.570 ;
      RECT -5.780 -13.190 -5.490 -12.980 ;
      RECT -3.485 -14.115 -3.195 -13.905 ;
      RECT -6.120 -9.375 -5.960 -9.115 ;
      RECT -6.120 -8.865 -5.960 -8.605 ;
      RECT -6.120 -7.765 -5.960 -7.505 ;
      RECT -6.120 -7.255 -5.960 -6.995 ;
      RECT -5.120 -9.375 -4.960 -9.115 ;
      RECT -5.120 -8.865 -4.960 -8.605 ;
      RECT -5.120 -7.765 -4.960 -7.505 ;
      RECT -5.120 -7.255 -4.960 -6.995 ;
      RECT -4.060 -9.375 -3.900 -9.115 ;
      RECT -4.060 -8.865 -3.900 -8.605 ;
      RECT -4.060 -7.765 -3.900 -7.505 ;
      RECT -4.060 -7.255 -3.900 -6.995 ;
      RECT -3.050 -9.375 -2.890 -9.115 ;
      RECT -3.050 -8.865 -2.890 -8.605 ;
      RECT -2.910 -7.765 -2.750 -7.505 ;
      RECT -2.910 -7.255 -2.750 -6.995 ;
      RECT -6.780 -8.030 -6.305 -7.820 ;
      RECT -5.780 -8.440 -5.305 -8.230 ;
      RECT -4.720 -9.365 -4.245 -9.155 ;
      RECT -3.720 -8.290 -3.245 -8.080 ;
      RECT -6.120 -9.375 -4.960 -9.115 ;
      RECT -5.120 -8.865 -3.900 -8.605 ;
      RECT -4.060 -9.375 -3.270 -9.115 ;
      RECT -6.120 -7.765 -3.270 -7.505 ;
      RECT -3.480 -9.375 -3.270 -7.505 ;
      RECT -3.050 -9.375 -2.175 -9.115 ;
      RECT -2.910 -7.765 -2.175 -7.505 ;
      RECT -2.385 -9.405 -2.175 -7.505 ;
      RECT -6.210 -8.935 -5.935 -8.600 ;
      RECT -3.075 -8.935 -2.800 -8.600 ;
      RECT -6.185 -7.230 -5.895 -7.020 ;
      RECT -5.185 -7.230 -4.895 -7.020 ;
      RECT -4.125 -7.230 -3.835 -7.020 ;
      RECT -2.975 -7.230 -2.685 -7.020 ;
      RECT -6.780 -8.030 -6.490 -7.820 ;
      RECT -5.780 -8.440 -5.490 -8.230 ;
      RECT -4.720 -9.365 -4.430 -9.155 ;
      RECT -2.425 -9.365 -2.135 -9.155 ;
      RECT -6.120 -5.135 -5.960 -4.875 ;
      RECT -6.120 -5.645 -5.960 -5.385 ;
      RECT -6.120 -6.745 -5.960 -6.485 ;
      RECT -6.120 -7.255 -5.960 -6.995 ;
      RECT -5.120 -5.135 -4.960 -4.875 ;
      RECT -5.120 -5.645 -4.960 -5.385 ;
      RECT -5.120 -6.745 -4.960 -6.485 ;
      RECT -5.120 -7.255 -4.960 -6.995 ;
      RECT -4.060 -5.135 -3.900 -4.875 ;
      RECT -4.060 -5.645 -3.900 -5.385 ;
      RECT -4.060 -6.745 -3.900 -6.485 ;
      RECT -4.060 -7.255 -3.900 -6.995 ;
      RECT -3.050 -5.135 -2.890 -4.875 ;
      RECT -3.050 -5.645 -2.890 -5.385 ;
      RECT -2.910 -6.745 -2.750 -6.485 ;
      RECT -2.910 -7.255 -2.750 -6.995 ;
      RECT -6.780 -6.430 -6.305 -6.220 ;
      RECT -5.780 -6.020 -5.305 -5.810 ;
      RECT -4.720 -5.095 -4.245 -4.885 ;
      RECT -3.720 -6.170 -3.245 -5.960 ;
      RECT -6.120 -5.135 -4.960 -4.875 ;
      RECT -5.120 -5.645 -3.900 -5.385 ;
      RECT -4.060 -5.135 -3.270 -4.875 ;
      RECT -6.120 -6.745 -3.270 -6.485 ;
      RECT -3.480 -6.745 -3.270 -4.875 ;
      RECT -3.050 -5.135 -2.175 -4.875 ;
      RECT -2.910 -6.745 -2.175 -6.485 ;
      RECT -2.385 -6.745 -2.175 -4.845 ;
      RECT -6.210 -5.650 -5.935 -5.315 ;
      RECT -3.075 -5.650 -2.800 -5.315 ;
      RECT -6.185 -7.230 -5.895 -7.020 ;
      RECT -5.185 -7.230 -4.895 -7.020 ;
      RECT -4.125 -7.230 -3.835 -7.020 ;
      RECT -2.975 -7.230 -2.685 -7.020 ;
      RECT -6.780 -6.430 -6.490 -6.220 ;
      RECT -5.780 -6.020 -5.490 -5.810 ;
      RECT -4.720 -5.095 -4.430 -4.885 ;
      RECT -2.425 -5.095 -2.135 -4.885 ;
      RECT -6.120 -4.625 -5.960 -4.365 ;
      RECT -6.120 -4.115 -5.960 -3.855 ;
      RECT -6.120 -3.015 -5.960 -2.755 ;
      RECT -6.120 -2.505 -5.960 -2.245 ;
      RECT -5.120 -4.625 -4.960 -4.365 ;
      RECT -5.120 -4.115 -4.960 -3.855 ;
      RECT -5.120 -3.015 -4.960 -2.755 ;
      RECT -5.120 -2.505 -4.960 -2.245 ;
      RECT -4.060 -4.625 -3.900 -4.365 ;
      RECT -4.060 -4.115 -3.900 -3.855 ;
      RECT -4.060 -3.015 -3.900 -2.755 ;
      RECT -4.060 -2.505 -3.900 -2.245 ;
      RECT -3.050 -4.625 -2.890 -4.365 ;
      RECT -3.050 -4.115 -2.890 -3.855 ;
      RECT -2.910 -3.015 -2.750 -2.755 ;
      RECT -2.910 -2.505 -2.750 -2.245 ;
      RECT -6.780 -3.280 -6.305 -3.070 ;
      RECT -5.780 -3.690 -5.305 -3.480 ;
      RECT -4.720 -4.615 -4.245 -4.405 ;
      RECT -3.720 -3.540 -3.245 -3.330 ;
      RECT -6.120 -4.625 -4.960 -4.365 ;
      RECT -5.120 -4.115 -3.900 -3.855 ;
      RECT -4.060 -4.625 -3.270 -4.365 ;
      RECT -6.120 -3.015 -3.270 -2.755 ;
      RECT -3.480 -4.625 -3.270 -2.755 ;
      RECT -3.050 -4.625 -2.175 -4.365 ;
      RECT -2.910 -3.015 -2.175 -2.755 ;
      RECT -2.385 -4.655 -2.175 -2.755 ;
      RECT -6.210 -4.185 -5.935 -3.850 ;
      RECT -3.075 -4.185 -2.800 -3.850 ;
      RECT -6.185 -2.480 -5.895 -2.270 ;
      RECT -5.185 -2.480 -4.895 -2.270 ;
      RECT -4.125 -2.480 -3.835 -2.270 ;
      RECT -2.975 -2.480 -2.685 -2.270 ;
      RECT -6.780 -3.280 -6.490 -3.070 ;
      RECT -5.780 -3.690 -5.490 -3.480 ;
      RECT -4.720 -4.615 -4.430 -4.405 ;
      RECT -2.425 -4.615 -2.135 -4.405 ;
      RECT -6.120 -0.385 -5.960 -0.125 ;
      RECT -6.120 -0.895 -5.960 -0.635 ;
      RECT -6.120 -1.995 -5.960 -1.735 ;
      RECT -6.120 -2.505 -5.960 -2.245 ;
      RECT -5.120 -0.385 -4.960 -0.125 ;
      RECT -5.120 -0.895 -4.960 -0.635 ;
      RECT -5.120 -1.995 -4.960 -1.735 ;
      RECT -5.120 -2.505 -4.960 -2.245 ;
      RECT -4.060 -0.385 -3.900 -0.125 ;
      RECT -4.060 -0.895 -3.900 -0.635 ;
      RECT -4.060 -1.995 -3.900 -1.735 ;
      RECT -4.060 -2.505 -3.900 -2.245 ;
      RECT -3.050 -0.385 -2.890 -0.125 ;
      RECT -3.050 -0.895 -2.890 -0.635 ;
      RECT -2.910 -1.995 -2.750 -1.735 ;
      RECT -2.910 -2.505 -2.750 -2.245 ;
      RECT -6.780 -1.680 -6.305 -1.470 ;
      RECT -5.780 -1.270 -5.305 -1.060 ;
      RECT -4.720 -0.345 -4.245 -0.135 ;
      RECT -3.720 -1.420 -3.245 -1.210 ;
      RECT -6.120 -0.385 -4.960 -0.125 ;
      RECT -5.120 -0.895 -3.900 -0.635 ;
      RECT -4.060 -0.385 -3.270 -0.125 ;
      RECT -6.120 -1.995 -3.270 -1.735 ;
      RECT -3.480 -1.995 -3.270 -0.125 ;
      RECT -3.050 -0.385 -2.175 -0.125 ;
      RECT -2.910 -1.995 -2.175 -1.735 ;
      RECT -2.385 -1.995 -2.175 -0.095 ;
      RECT -6.210 -0.900 -5.935 -0.565 ;
      RECT -3.075 -0.900 -2.800 -0.565 ;
      RECT -6.185 -2.480 -5.895 -2.270 ;
      RECT -5.185 -2.480 -4.895 -2.270 ;
      RECT -4.125 -2.480 -3.835 -2.270 ;
      RECT -2.975 -2.480 -2.685 -2.270 ;
      RECT -6.780 -1.680 -6.490 -1.470 ;
      RECT -5.780 -1.270 -5.490 -1.060 ;
      RECT -4.720 -0.345 -4.430 -0.135 ;
      RECT -2.425 -0.345 -2.135 -0.135 ;
      RECT -6.035 0.125 -5.875 0.385 ;
      RECT -6.035 0.635 -5.875 0.895 ;
      RECT -6.050 1.735 -5.890 1.995 ;
      RECT -6.050 2.245 -5.890 2.505 ;
      RECT -4.865 0.125 -4.705 0.385 ;
      RECT -4.865 0.635 -4.705 0.895 ;
      RECT -4.880 1.735 -4.720 1.995 ;
      RECT -4.880 2.245 -4.720 2.505 ;
      RECT -3.630 0.125 -3.130 0.385 ;
      RECT -3.630 0.635 -3.130 0.895 ;
      RECT -3.740 1.735 -2.220 1.995 ;
      RECT -3.740 2.245 -2.220 2.505 ;
      RECT -6.780 1.470 -6.305 1.680 ;
      RECT -5.610 1.060 -5.135 1.270 ;
      RECT -4.440 1.210 -3.965 1.420 ;
      RECT -6.035 0.125 -4.705 0.385 ;
      RECT -4.865 0.635 -3.990 0.895 ;
      RECT -6.050 1.735 -3.990 1.995 ;
      RECT -4.200 0.635 -3.990 1.995 ;
      RECT -3.630 0.125 -1.755 0.385 ;
      RECT -3.740 1.735 -1.755 1.995 ;
      RECT -1.965 0.095 -1.755 1.995 ;
      RECT -6.125 0.565 -5.850 0.900 ;
      RECT -3.485 0.565 -3.210 0.900 ;
      RECT -6.115 2.270 -5.825 2.480 ;
      RECT -4.945 2.270 -4.655 2.480 ;
      RECT -3.125 2.270 -2.835 2.480 ;
      RECT -6.780 1.470 -6.490 1.680 ;
      RECT -5.610 1.060 -5.320 1.270 ;
      RECT -2.005 0.135 -1.715 0.345 ;
      RECT -6.035 4.365 -5.875 4.625 ;
      RECT -6.035 3.855 -5.875 4.115 ;
      RECT -6.050 2.755 -5.890 3.015 ;
      RECT -6.050 2.245 -5.890 2.505 ;
      RECT -4.865 4.365 -4.705 4.625 ;
      RECT -4.865 3.855 -4.705 4.115 ;
      RECT -4.880 2.755 -4.720 3.015 ;
      RECT -4.880 2.245 -4.720 2.505 ;
      RECT -3.630 4.365 -3.130 4.625 ;
      RECT -3.630 3.855 -3.130 4.115 ;
      RECT -3.740 2.755 -2.220 3.015 ;
      RECT -3.740 2.245 -2.220 2.505 ;
      RECT -6.780 3.070 -6.305 3.280 ;
      RECT -5.610 3.480 -5.135 3.690 ;
      RECT -4.440 3.330 -3.965 3.540 ;
      RECT -6.035 4.365 -4.705 4.625 ;
      RECT -4.865 3.855 -3.990 4.115 ;
      RECT -6.050 2.755 -3.990 3.015 ;
      RECT -4.200 2.755 -3.990 4.115 ;
      RECT -3.630 4.365 -1.755 4.625 ;
      RECT -3.740 2.755 -1.755 3.015 ;
      RECT -1.965 2.755 -1.755 4.655 ;
      RECT -6.125 3.850 -5.850 4.185 ;
      RECT -3.485 3.850 -3.210 4.185 ;
      RECT -6.115 2.270 -5.825 2.480 ;
      RECT -4.945 2.270 -4.655 2.480 ;
      RECT -3.125 2.270 -2.835 2.480 ;
      RECT -6.780 3.070 -6.490 3.280 ;
      RECT -5.610 3.480 -5.320 3.690 ;
      RECT -2.005 4.405 -1.715 4.615 ;
      RECT -6.035 4.875 -5.875 5.135 ;
      RECT -6.035 5.385 -5.875 5.645 ;
      RECT -6.050 6.485 -5.890 6.745 ;
      RECT -6.050 6.995 -5.890 7.255 ;
      RECT -4.865 4.875 -4.705 5.135 ;
      RECT -4.865 5.385 -4.705 5.645 ;
      RECT -4.880 6.485 -4.720 6.745 ;
      RECT -4.880 6.995 -4.720 7.255 ;
      RECT -3.630 4.875 -3.130 5.135 ;
      RECT -3.630 5.385 -3.130 5.645 ;
      RECT -3.740 6.485 -2.220 6.745 ;
      RECT -3.740 6.995 -2.220 7.255 ;
      RECT -6.780 6.220 -6.305 6.430 ;
      RECT -5.610 5.810 -5.135 6.020 ;
      RECT -4.440 5.960 -3.965 6.170 ;
      RECT -6.035 4.875 -4.705 5.135 ;
      RECT -4.865 5.385 -3.990 5.645 ;
      RECT -6.050 6.485 -3.990 6.745 ;
      RECT -4.200 5.385 -3.990 6.745 ;
      RECT -3.630 4.875 -1.755 5.135 ;
      RECT -3.740 6.485 -1.755 6.745 ;
      RECT -1.965 4.845 -1.755 6.745 ;
      RECT -6.125 5.315 -5.850 5.650 ;
      RECT -3.485 5.315 -3.210 5.650 ;
      RECT -6.115 7.020 -5.825 7.230 ;
      RECT -4.945 7.020 -4.655 7.230 ;
      RECT -3.125 7.020 -2.835 7.230 ;
      RECT -6.780 6.220 -6.490 6.430 ;
      RECT -5.610 5.810 -5.320 6.020 ;
      RECT -2.005 4.885 -1.715 5.095 ;
      RECT -6.035 9.115 -5.875 9.375 ;
      RECT -6.035 8.605 -5.875 8.865 ;
      RECT -6.050 7.505 -5.890 7.765 ;
      RECT -6.050 6.995 -5.890 7.255 ;
      RECT -4.865 9.115 -4.705 9.375 ;
      RECT -4.865 8.605 -4.705 8.865 ;
      RECT -4.880 7.505 -4.720 7.765 ;
      RECT -4.880 6.995 -4.720 7.255 ;
      RECT -3.630 9.115 -3.130 9.375 ;
      RECT -3.630 8.605 -3.130 8.865 ;
      RECT -3.740 7.505 -2.220 7.765 ;
      RECT -3.740 6.995 -2.220 7.255 ;
      RECT -6.780 7.820 -6.305 8.030 ;
      RECT -5.610 8.230 -5.135 8.440 ;
      RECT -4.440 8.080 -3.965 8.290 ;
      RECT -6.035 9.115 -4.705 9.375 ;
      RECT -4.865 8.605 -3.990 8.865 ;
      RECT -6.050 7.505 -3.990 7.765 ;
      RECT -4.200 7.505 -3.990 8.865 ;
      RECT -3.630 9.115 -1.755 9.375 ;
      RECT -3.740 7.505 -1.755 7.765 ;
      RECT -1.965 7.505 -1.755 9.405 ;
      RECT -6.125 8.600 -5.850 8.935 ;
      RECT -3.485 8.600 -3.210 8.935 ;
      RECT -6.115 7.020 -5.825 7.230 ;
      RECT -4.945 7.020 -4.655 7.230 ;
      RECT -3.125 7.020 -2.835 7.230 ;
      RECT -6.780 7.820 -6.490 8.030 ;
      RECT -5.610 8.230 -5.320 8.440 ;
      RECT -2.005 9.155 -1.715 9.365 ;
      RECT -6.035 9.625 -5.875 9.885 ;
      RECT -6.035 10.135 -5.875 10.395 ;
      RECT -6.050 11.235 -5.890 11.495 ;
      RECT -6.050 11.745 -5.890 12.005 ;
      RECT -4.865 9.625 -4.705 9.885 ;
      RECT -4.865 10.135 -4.705 10.395 ;
      RECT -4.880 11.235 -4.720 11.495 ;
      RECT -4.880 11.745 -4.720 12.005 ;
      RECT -3.630 9.625 -3.130 9.885 ;
      RECT -3.630 10.135 -3.130 10.395 ;
      RECT -3.740 11.235 -2.220 11.495 ;
      RECT -3.740 11.745 -2.220 12.005 ;
      RECT -6.780 10.970 -6.305 11.180 ;
      RECT -5.610 10.560 -5.135 10.770 ;
      RECT -4.440 10.710 -3.965 10.920 ;
      RECT -6.035 9.625 -4.705 9.885 ;
      RECT -4.865 10.135 -3.990 10.395 ;
      RECT -6.050 11.235 -3.990 11.495 ;
      RECT -4.200 10.135 -3.990 11.495 ;
      RECT -3.630 9.625 -1.755 9.885 ;
      RECT -3.740 11.235 -1.755 11.495 ;
      RECT -1.965 9.595 -1.755 11.495 ;
      RECT -6.125 10.065 -5.850 10.400 ;
      RECT -3.485 10.065 -3.210 10.400 ;
      RECT -6.115 11.770 -5.825 11.980 ;
      RECT -4.945 11.770 -4.655 11.980 ;
      RECT -3.125 11.770 -2.835 11.980 ;
      RECT -6.780 10.970 -6.490 11.180 ;
      RECT -5.610 10.560 -5.320 10.770 ;
      RECT -2.005 9.635 -1.715 9.845 ;
      RECT -6.035 13.865 -5.875 14.125 ;
      RECT -6.035 13.355 -5.875 13.615 ;
      RECT -6.050 12.255 -5.890 12.515 ;
      RECT -6.050 11.745 -5.890 12.005 ;
      RECT -4.865 13.865 -4.705 14.125 ;
      RECT -4.865 13.355 -4.705 13.615 ;
      RECT -4.880 12.255 -4.720 12.515 ;
      RECT -4.880 11.745 -4.720 12.005 ;
      RECT -3.630 13.865 -3.130 14.125 ;
      RECT -3.630 13.355 -3.130 13.615 ;
      RECT -3.740 12.255 -2.220 12.515 ;
      RECT -3.740 11.745 -2.220 12.005 ;
      RECT -6.780 12.570 -6.305 12.780 ;
      RECT -5.610 12.980 -5.135 13.190 ;
      RECT -4.440 12.830 -3.965 13.040 ;
      RECT -6.035 13.865 -4.705 14.125 ;
      RECT -4.865 13.355 -3.990 13.615 ;
      RECT -6.050 12.255 -3.990 12.515 ;
      RECT -4.200 12.255 -3.990 13.615 ;
      RECT -3.630 13.865 -1.755 14.125 ;
      RECT -3.740 12.255 -1.755 12.515 ;
      RECT -1.965 12.255 -1.755 14.155 ;
      RECT -6.125 13.350 -5.850 13.685 ;
      RECT -3.485 13.350 -3.210 13.685 ;
      RECT -6.115 11.770 -5.825 11.980 ;
      RECT -4.945 11.770 -4.655 11.980 ;
      RECT -3.125 11.770 -2.835 11.980 ;
      RECT -6.780 12.570 -6.490 12.780 ;
      RECT -5.610 12.980 -5.320 13.190 ;
      RECT -2.005 13.905 -1.715 14.115 ;
      RECT -6.035 14.375 -5.875 14.635 ;
      RECT -6.035 14.885 -5.875 15.145 ;
      RECT -6.050 15.985 -5.890 16.245 ;
      RECT -6.050 16.495 -5.890 16.755 ;
      RECT -4.865 14.375 -4.705 14.635 ;
      RECT -4.865 14.885 -4.705 15.145 ;
      RECT -4.880 15.985 -4.720 16.245 ;
      RECT -4.880 16.495 -4.720 16.755 ;
      RECT -3.630 14.375 -3.130 14.635 ;
      RECT -3.630 14.885 -3.130 15.145 ;
      RECT -3.740 15.985 -2.220 16.245 ;
      RECT -3.740 16.495 -2.220 16.755 ;
      RECT -6.780 15.720 -6.305 15.930 ;
      RECT -5.610 15.310 -5.135 15.520 ;
      RECT -4.440 15.460 -3.965 15.670 ;
      RECT -6.035 14.375 -4.705 14.635 ;
      RECT -4.865 14.885 -3.990 15.145 ;
      RECT -6.050 15.985 -3.990 16.245 ;
      RECT -4.200 14.885 -3.990 16.245 ;
      RECT -3.630 14.375 -1.755 14.635 ;
      RECT -3.740 15.985 -1.755 16.245 ;
      RECT -1.965 14.345 -1.755 16.245 ;
      RECT -6.125 14.815 -5.850 15.150 ;
      RECT -3.485 14.815 -3.210 15.150 ;
      RECT -6.115 16.520 -5.825 16.730 ;
      RECT -4.945 16.520 -4.655 16.730 ;
      RECT -3.125 16.520 -2.835 16.730 ;
      RECT -6.780 15.720 -6.490 15.930 ;
      RECT -5.610 15.310 -5.320 15.520 ;
      RECT -2.005 14.385 -1.715 14.595 ;
      RECT -6.035 18.615 -5.875 18.875 ;
      RECT -6.035 18.105 -5.875 18.365 ;
      RECT -6.050 17.005 -5.890 17.265 ;
      RECT -6.050 16.495 -5.890 16.755 ;
      RECT -4.865 18.615 -4.705 18.875 ;
      RECT -4.865 18.105 -4.705 18.365 ;
      RECT -4.880 17.005 -4.720 17.265 ;
      RECT -4.880 16.495 -4.720 16.755 ;
      RECT -3.630 18.615 -3.130 18.875 ;
      RECT -3.630 18.105 -3.130 18.365 ;
      RECT -3.740 17.005 -2.220 17.265 ;
      RECT -3.740 16.495 -2.220 16.755 ;
      RECT -6.780 17.320 -6.305 17.530 ;
      RECT -5.610 17.730 -5.135 17.940 ;
      RECT -4.440 17.580 -3.965 17.790 ;
      RECT -6.035 18.615 -4.705 18.875 ;
      RECT -4.865 18.105 -3.990 18.365 ;
      RECT -6.050 17.005 -3.990 17.265 ;
      RECT -4.200 17.005 -3.990 18.365 ;
      RECT -3.630 18.615 -1.755 18.875 ;
      RECT -3.740 17.005 -1.755 17.265 ;
      RECT -1.965 17.005 -1.755 18.905 ;
      RECT -6.125 18.100 -5.850 18.435 ;
      RECT -3.485 18.100 -3.210 18.435 ;
      RECT -6.115 16.520 -5.825 16.730 ;
      RECT -4.945 16.520 -4.655 16.730 ;
      RECT -3.125 16.520 -2.835 16.730 ;
      RECT -6.780 17.320 -6.490 17.530 ;
      RECT -5.610 17.730 -5.320 17.940 ;
      RECT -2.005 18.655 -1.715 18.865 ;
      RECT -6.035 19.125 -5.875 19.385 ;
      RECT -6.035 19.635 -5.875 19.895 ;
      RECT -6.050 20.735 -5.890 20.995 ;
      RECT -6.050 21.245 -5.890 21.505 ;
      RECT -4.865 19.125 -4.705 19.385 ;
      RECT -4.865 19.635 -4.705 19.895 ;
      RECT -4.880 20.735 -4.720 20.995 ;
      RECT -4.880 21.245 -4.720 21.505 ;
      RECT -3.630 19.125 -3.130 19.385 ;
      RECT -3.630 19.635 -3.130 19.895 ;
      RECT -3.740 20.735 -2.220 20.995 ;
      RECT -3.740 21.245 -2.220 21.505 ;
      RECT -6.780 20.470 -6.305 20.680 ;
      RECT -5.610 20.060 -5.135 20.270 ;
      RECT -4.440 20.210 -3.965 20.420 ;
      RECT -6.035 19.125 -4.705 19.385 ;
      RECT -4.865 19.635 -3.990 19.895 ;
      RECT -6.050 20.735 -3.990 20.995 ;
      RECT -4.200 19.635 -3.990 20.995 ;
      RECT -3.630 19.125 -1.755 19.385 ;
      RECT -3.740 20.735 -1.755 20.995 ;
      RECT -1.965 19.095 -1.755 20.995 ;
      RECT -6.125 19.565 -5.850 19.900 ;
      RECT -3.485 19.565 -3.210 19.900 ;
      RECT -6.115 21.270 -5.825 21.480 ;
      RECT -4.945 21.270 -4.655 21.480 ;
      RECT -3.125 21.270 -2.835 21.480 ;
      RECT -6.780 20.470 -6.490 20.680 ;
      RECT -5.610 20.060 -5.320 20.270 ;
      RECT -2.005 19.135 -1.715 19.345 ;
      RECT -6.035 23.365 -5.875 23.625 ;
      RECT -6.035 22.855 -5.875 23.115 ;
      RECT -6.050 21.755 -5.890 22.015 ;
      RECT -6.050 21.245 -5.890 21.505 ;
      RECT -4.865 23.365 -4.705 23.625 ;
      RECT -4.865 22.855 -4.705 23.115 ;
      RECT -4.880 21.755 -4.720 22.015 ;
      RECT -4.880 21.245 -4.720 21.505 ;
      RECT -3.630 23.365 -3.130 23.625 ;
      RECT -3.630 22.855 -3.130 23.115 ;
      RECT -3.740 21.755 -2.220 22.015 ;
      RECT -3.740 21.245 -2.220 21.505 ;
      RECT -6.780 22.070 -6.305 22.280 ;
      RECT -5.610 22.480 -5.135 22.690 ;
      RECT -4.440 22.330 -3.965 22.540 ;
      RECT -6.035 23.365 -4.705 23.625 ;
      RECT -4.865 22.855 -3.990 23.115 ;
      RECT -6.050 21.755 -3.990 22.015 ;
      RECT -4.200 21.755 -3.990 23.115 ;
      RECT -3.630 23.365 -1.755 23.625 ;
      RECT -3.740 21.755 -1.755 22.015 ;
      RECT -1.965 21.755 -1.755 23.655 ;
      RECT -6.125 22.850 -5.850 23.185 ;
      RECT -3.485 22.850 -3.210 23.185 ;
      RECT -6.115 21.270 -5.825 21.480 ;
      RECT -4.945 21.270 -4.655 21.480 ;
      RECT -3.125 21.270 -2.835 21.480 ;
      RECT -6.780 22.070 -6.490 22.280 ;
      RECT -5.610 22.480 -5.320 22.690 ;
      RECT -2.005 23.405 -1.715 23.615 ;
      RECT -6.035 23.875 -5.875 24.135 ;
      RECT -6.035 24.385 -5.875 24.645 ;
      RECT -6.050 25.485 -5.890 25.745 ;
      RECT -6.050 25.995 -5.890 26.255 ;
      RECT -4.865 23.875 -4.705 24.135 ;
      RECT -4.865 24.385 -4.705 24.645 ;
      RECT -4.880 25.485 -4.720 25.745 ;
      RECT -4.880 25.995 -4.720 26.255 ;
      RECT -3.630 23.875 -3.130 24.135 ;
      RECT -3.630 24.385 -3.130 24.645 ;
      RECT -3.740 25.485 -2.220 25.745 ;
      RECT -3.740 25.995 -2.220 26.255 ;
      RECT -6.780 25.220 -6.305 25.430 ;
      RECT -5.610 24.810 -5.135 25.020 ;
      RECT -4.440 24.960 -3.965 25.170 ;
      RECT -6.035 23.875 -4.705 24.135 ;
      RECT -4.865 24.385 -3.990 24.645 ;
      RECT -6.050 25.485 -3.990 25.745 ;
      RECT -4.200 24.385 -3.990 25.745 ;
      RECT -3.630 23.875 -1.755 24.135 ;
      RECT -3.740 25.485 -1.755 25.745 ;
      RECT -1.965 23.845 -1.755 25.745 ;
      RECT -6.125 24.315 -5.850 24.650 ;
      RECT -3.485 24.315 -3.210 24.650 ;
      RECT -6.115 26.020 -5.825 26.230 ;
      RECT -4.945 26.020 -4.655 26.230 ;
      RECT -3.125 26.020 -2.835 26.230 ;
      RECT -6.780 25.220 -6.490 25.430 ;
      RECT -5.610 24.810 -5.320 25.020 ;
      RECT -2.005 23.885 -1.715 24.095 ;
      RECT -6.035 28.115 -5.875 28.375 ;
      RECT -6.035 27.605 -5.875 27.865 ;
      RECT -6.050 26.505 -5.890 26.765 ;
      RECT -6.050 25.995 -5.890 26.255 ;
      RECT -4.865 28.115 -4.705 28.375 ;
      RECT -4.865 27.605 -4.705 27.865 ;
      RECT -4.880 26.505 -4.720 26.765 ;
      RECT -4.880 25.995 -4.720 26.255 ;
      RECT -3.630 28.115 -3.130 28.375 ;
      RECT -3.630 27.605 -3.130 27.865 ;
      RECT -3.740 26.505 -2.220 26.765 ;
      RECT -3.740 25.995 -2.220 26.255 ;
      RECT -6.780 26.820 -6.305 27.030 ;
      RECT -5.610 27.230 -5.135 27.440 ;
      RECT -4.440 27.080 -3.965 27.290 ;
      RECT -6.035 28.115 -4.705 28.375 ;
      RECT -4.865 27.605 -3.990 27.865 ;
      RECT -6.050 26.505 -3.990 26.765 ;
      RECT -4.200 26.505 -3.990 27.865 ;
      RECT -3.630 28.115 -1.755 28.375 ;
      RECT -3.740 26.505 -1.755 26.765 ;
      RECT -1.965 26.505 -1.755 28.405 ;
      RECT -6.125 27.600 -5.850 27.935 ;
      RECT -3.485 27.600 -3.210 27.935 ;
      RECT -6.115 26.020 -5.825 26.230 ;
      RECT -4.945 26.020 -4.655 26.230 ;
      RECT -3.125 26.020 -2.835 26.230 ;
      RECT -6.780 26.820 -6.490 27.030 ;
      RECT -5.610 27.230 -5.320 27.440 ;
      RECT -2.005 28.155 -1.715 28.365 ;
      RECT -6.035 28.625 -5.875 28.885 ;
      RECT -6.035 29.135 -5.875 29.395 ;
      RECT -6.050 30.235 -5.890 30.495 ;
      RECT -6.050 30.745 -5.890 31.005 ;
      RECT -4.865 28.625 -4.705 28.885 ;
      RECT -4.865 29.135 -4.705 29.395 ;
      RECT -4.880 30.235 -4.720 30.495 ;
      RECT -4.880 30.745 -4.720 31.005 ;
      RECT -3.630 28.625 -3.130 28.885 ;
      RECT -3.630 29.135 -3.130 29.395 ;
      RECT -3.740 30.235 -2.220 30.495 ;
      RECT -3.740 30.745 -2.220 31.005 ;
      RECT -6.780 29.970 -6.305 30.180 ;
      RECT -5.610 29.560 -5.135 29.770 ;
      RECT -4.440 29.710 -3.965 29.920 ;
      RECT -6.035 28.625 -4.705 28.885 ;
      RECT -4.865 29.135 -3.990 29.395 ;
      RECT -6.050 30.235 -3.990 30.495 ;
      RECT -4.200 29.135 -3.990 30.495 ;
      RECT -3.630 28.625 -1.755 28.885 ;
      RECT -3.740 30.235 -1.755 30.495 ;
      RECT -1.965 28.595 -1.755 30.495 ;
      RECT -6.125 29.065 -5.850 29.400 ;
      RECT -3.485 29.065 -3.210 29.400 ;
      RECT -6.115 30.770 -5.825 30.980 ;
      RECT -4.945 30.770 -4.655 30.980 ;
      RECT -3.125 30.770 -2.835 30.980 ;
      RECT -6.780 29.970 -6.490 30.180 ;
      RECT -5.610 29.560 -5.320 29.770 ;
      RECT -2.005 28.635 -1.715 28.845 ;
      RECT -6.035 32.865 -5.875 33.125 ;
      RECT -6.035 32.355 -5.875 32.615 ;
      RECT -6.050 31.255 -5.890 31.515 ;
      RECT -6.050 30.745 -5.890 31.005 ;
      RECT -4.865 32.865 -4.705 33.125 ;
      RECT -4.865 32.355 -4.705 32.615 ;
      RECT -4.880 31.255 -4.720 31.515 ;
      RECT -4.880 30.745 -4.720 31.005 ;
      RECT -3.630 32.865 -3.130 33.125 ;
      RECT -3.630 32.355 -3.130 32.615 ;
      RECT -3.740 31.255 -2.220 31.515 ;
      RECT -3.740 30.745 -2.220 31.005 ;
      RECT -6.780 31.570 -6.305 31.780 ;
      RECT -5.610 31.980 -5.135 32.190 ;
      RECT -4.440 31.830 -3.965 32.040 ;
      RECT -6.035 32.865 -4.705 33.125 ;
      RECT -4.865 32.355 -3.990 32.615 ;
      RECT -6.050 31.255 -3.990 31.515 ;
      RECT -4.200 31.255 -3.990 32.615 ;
      RECT -3.630 32.865 -1.755 33.125 ;
      RECT -3.740 31.255 -1.755 31.515 ;
      RECT -1.965 31.255 -1.755 33.155 ;
      RECT -6.125 32.350 -5.850 32.685 ;
      RECT -3.485 32.350 -3.210 32.685 ;
      RECT -6.115 30.770 -5.825 30.980 ;
      RECT -4.945 30.770 -4.655 30.980 ;
      RECT -3.125 30.770 -2.835 30.980 ;
      RECT -6.780 31.570 -6.490 31.780 ;
      RECT -5.610 31.980 -5.320 32.190 ;
      RECT -2.005 32.905 -1.715 33.115 ;
      RECT -6.035 33.375 -5.875 33.635 ;
      RECT -6.035 33.885 -5.875 34.145 ;
      RECT -6.050 34.985 -5.890 35.245 ;
      RECT -6.050 35.495 -5.890 35.755 ;
      RECT -4.865 33.375 -4.705 33.635 ;
      RECT -4.865 33.885 -4.705 34.145 ;
      RECT -4.880 34.985 -4.720 35.245 ;
      RECT -4.880 35.495 -4.720 35.755 ;
      RECT -3.630 33.375 -3.130 33.635 ;
      RECT -3.630 33.885 -3.130 34.145 ;
      RECT -3.740 34.985 -2.220 35.245 ;
      RECT -3.740 35.495 -2.220 35.755 ;
      RECT -6.780 34.720 -6.305 34.930 ;
      RECT -5.610 34.310 -5.135 34.520 ;
      RECT -4.440 34.460 -3.965 34.670 ;
      RECT -6.035 33.375 -4.705 33.635 ;
      RECT -4.865 33.885 -3.990 34.145 ;
      RECT -6.050 34.985 -3.990 35.245 ;
      RECT -4.200 33.885 -3.990 35.245 ;
      RECT -3.630 33.375 -1.755 33.635 ;
      RECT -3.740 34.985 -1.755 35.245 ;
      RECT -1.965 33.345 -1.755 35.245 ;
      RECT -6.125 33.815 -5.850 34.150 ;
      RECT -3.485 33.815 -3.210 34.150 ;
      RECT -6.115 35.520 -5.825 35.730 ;
      RECT -4.945 35.520 -4.655 35.730 ;
      RECT -3.125 35.520 -2.835 35.730 ;
      RECT -6.780 34.720 -6.490 34.930 ;
      RECT -5.610 34.310 -5.320 34.520 ;
      RECT -2.005 33.385 -1.715 33.595 ;
      RECT -6.035 37.615 -5.875 37.875 ;
      RECT -6.035 37.105 -5.875 37.365 ;
      RECT -6.050 36.005 -5.890 36.265 ;
      RECT -6.050 35.495 -5.890 35.755 ;
      RECT -4.865 37.615 -4.705 37.875 ;
      RECT -4.865 37.105 -4.705 37.365 ;
      RECT -4.880 36.005 -4.720 36.265 ;
      RECT -4.880 35.495 -4.720 35.755 ;
      RECT -3.630 37.615 -3.130 37.875 ;
      RECT -3.630 37.105 -3.130 37.365 ;
      RECT -3.740 36.005 -2.220 36.265 ;
      RECT -3.740 35.495 -2.220 35.755 ;
      RECT -6.780 36.320 -6.305 36.530 ;
      RECT -5.610 36.730 -5.135 36.940 ;
      RECT -4.440 36.580 -3.965 36.790 ;
      RECT -6.035 37.615 -4.705 37.875 ;
      RECT -4.865 37.105 -3.990 37.365 ;
      RECT -6.050 36.005 -3.990 36.265 ;
      RECT -4.200 36.005 -3.990 37.365 ;
      RECT -3.630 37.615 -1.755 37.875 ;
      RECT -3.740 36.005 -1.755 36.265 ;
      RECT -1.965 36.005 -1.755 37.905 ;
      RECT -6.125 37.100 -5.850 37.435 ;
      RECT -3.485 37.100 -3.210 37.435 ;
      RECT -6.115 35.520 -5.825 35.730 ;
      RECT -4.945 35.520 -4.655 35.730 ;
      RECT -3.125 35.520 -2.835 35.730 ;
      RECT -6.780 36.320 -6.490 36.530 ;
      RECT -5.610 36.730 -5.320 36.940 ;
      RECT -2.005 37.655 -1.715 37.865 ;
      RECT -6.970 -21.505 -2.110 -21.245 ;
      RECT -6.950 -21.455 -6.690 -21.295 ;
      RECT -6.970 -16.755 -2.110 -16.495 ;
      RECT -6.950 -16.705 -6.690 -16.545 ;
      RECT -6.970 -12.005 -2.110 -11.745 ;
      RECT -6.950 -11.955 -6.690 -11.795 ;
      RECT -6.970 -7.255 -2.110 -6.995 ;
      RECT -6.950 -7.205 -6.690 -7.045 ;
      RECT -6.970 -2.505 -2.110 -2.245 ;
      RECT -6.950 -2.455 -6.690 -2.295 ;
      RECT -6.970 2.245 -2.110 2.505 ;
      RECT -6.950 2.295 -6.690 2.455 ;
      RECT -6.970 6.995 -2.110 7.255 ;
      RECT -6.950 7.045 -6.690 7.205 ;
      RECT -6.970 11.745 -2.110 12.005 ;
      RECT -6.950 11.795 -6.690 11.955 ;
      RECT -6.970 16.495 -2.110 16.755 ;
      RECT -6.950 16.545 -6.690 16.705 ;
      RECT -6.970 21.245 -2.110 21.505 ;
      RECT -6.950 21.295 -6.690 21.455 ;
      RECT -6.970 25.995 -2.110 26.255 ;
      RECT -6.950 26.045 -6.690 26.205 ;
      RECT -6.970 30.745 -2.110 31.005 ;
      RECT -6.950 30.795 -6.690 30.955 ;
      RECT -6.970 35.495 -2.110 35.755 ;
      RECT -6.950 35.545 -6.690 35.705 ;
      RECT -1.355 -19.080 -0.755 -18.920 ;
      RECT -1.160 -19.900 -0.950 -18.100 ;
      RECT -1.355 -14.330 -0.755 -14.170 ;
      RECT -1.160 -15.150 -0.950 -13.350 ;
      RECT -1.355 -9.580 -0.755 -9.420 ;
      RECT -1.160 -10.400 -0.950 -8.600 ;
      RECT -1.355 -4.830 -0.755 -4.670 ;
      RECT -1.160 -5.650 -0.950 -3.850 ;
      RECT -1.355 -0.080 -0.755 0.080 ;
      RECT -1.160 -0.900 -0.950 0.900 ;
      RECT -1.355 4.670 -0.755 4.830 ;
      RECT -1.160 3.850 -0.950 5.650 ;
      RECT -1.355 9.420 -0.755 9.580 ;
      RECT -1.160 8.600 -0.950 10.400 ;
      RECT -1.355 14.170 -0.755 14.330 ;
      RECT -1.160 13.350 -0.950 15.150 ;
      RECT -1.355 18.920 -0.755 19.080 ;
      RECT -1.160 18.100 -0.950 19.900 ;
      RECT -1.355 23.670 -0.755 23.830 ;
      RECT -1.160 22.850 -0.950 24.650 ;
      RECT -1.355 28.420 -0.755 28.580 ;
      RECT -1.160 27.600 -0.950 29.400 ;
      RECT -1.355 33.170 -0.755 33.330 ;
      RECT -1.160 32.350 -0.950 34.150 ;
    LAYER Metal2 ;
      RECT -7.210 -22.685 -6.490 -22.485 ;
      RECT -6.390 -22.275 -5.290 -22.075 ;
      RECT -6.800 -23.610 -2.710 -23.410 ;
      RECT -5.980 -22.685 -1.510 -22.485 ;
      RECT -7.210 -10.765 -6.490 -10.565 ;
      RECT -6.390 -11.175 -5.290 -10.975 ;
      RECT -6.800 -9.840 -2.710 -9.640 ;
      RECT -5.980 -10.765 -1.510 -10.565 ;
      RECT -6.780 -20.675 -5.690 -20.475 ;
      RECT -6.390 -20.265 -5.490 -20.065 ;
      RECT -4.340 -19.340 -3.195 -19.140 ;
      RECT -6.780 -17.525 -5.690 -17.325 ;
      RECT -7.210 -17.935 -5.490 -17.735 ;
      RECT -3.930 -18.860 -3.195 -18.660 ;
      RECT -6.800 -15.925 -6.080 -15.725 ;
      RECT -6.390 -15.515 -5.490 -15.315 ;
      RECT -3.915 -14.590 -3.195 -14.390 ;
      RECT -6.800 -12.775 -6.080 -12.575 ;
      RECT -7.210 -13.185 -5.490 -12.985 ;
      RECT -3.485 -14.110 -2.765 -13.910 ;
      RECT -6.780 -8.025 -5.690 -7.825 ;
      RECT -6.390 -8.435 -5.490 -8.235 ;
      RECT -5.570 -9.360 -4.430 -9.160 ;
      RECT -2.855 -9.360 -2.135 -9.160 ;
      RECT -6.780 -6.425 -5.690 -6.225 ;
      RECT -7.210 -6.015 -5.490 -5.815 ;
      RECT -5.570 -5.090 -4.430 -4.890 ;
      RECT -2.425 -5.090 -1.705 -4.890 ;
      RECT -6.800 -3.275 -6.080 -3.075 ;
      RECT -6.390 -3.685 -5.490 -3.485 ;
      RECT -5.570 -4.610 -4.430 -4.410 ;
      RECT -2.425 -4.610 -1.590 -4.410 ;
      RECT -6.800 -1.675 -6.080 -1.475 ;
      RECT -7.210 -1.265 -5.490 -1.065 ;
      RECT -5.570 -0.340 -4.430 -0.140 ;
      RECT -2.425 -0.340 -1.180 -0.140 ;
      RECT -6.780 1.475 -4.050 1.675 ;
      RECT -5.610 1.065 -2.410 1.265 ;
      RECT -6.780 3.075 -3.640 3.275 ;
      RECT -5.610 3.485 -2.410 3.685 ;
      RECT -6.780 6.225 -3.230 6.425 ;
      RECT -5.610 5.815 -2.410 6.015 ;
      RECT -6.780 7.825 -2.820 8.025 ;
      RECT -5.610 8.235 -2.410 8.435 ;
      RECT -6.780 10.975 -4.050 11.175 ;
      RECT -5.610 10.565 -2.000 10.765 ;
      RECT -6.780 12.575 -3.640 12.775 ;
      RECT -5.610 12.985 -2.000 13.185 ;
      RECT -6.780 15.725 -3.230 15.925 ;
      RECT -5.610 15.315 -2.000 15.515 ;
      RECT -6.780 17.325 -2.820 17.525 ;
      RECT -5.610 17.735 -2.000 17.935 ;
      RECT -6.780 20.475 -4.050 20.675 ;
      RECT -5.610 20.065 -1.590 20.265 ;
      RECT -6.780 22.075 -3.640 22.275 ;
      RECT -5.610 22.485 -1.590 22.685 ;
      RECT -6.780 25.225 -3.230 25.425 ;
      RECT -5.610 24.815 -1.590 25.015 ;
      RECT -6.780 26.825 -2.820 27.025 ;
      RECT -5.610 27.235 -1.590 27.435 ;
      RECT -6.780 29.975 -4.050 30.175 ;
      RECT -5.610 29.565 -1.180 29.765 ;
      RECT -6.780 31.575 -3.640 31.775 ;
      RECT -5.610 31.985 -1.180 32.185 ;
      RECT -6.780 34.725 -3.230 34.925 ;
      RECT -5.610 34.315 -1.180 34.515 ;
      RECT -6.780 36.325 -2.820 36.525 ;
      RECT -5.610 36.735 -1.180 36.935 ;
    LAYER Metal3 ;
      RECT -6.345 -23.750 -6.145 -14.355 ;
      RECT -6.345 -11.770 -6.145 -2.375 ;
      RECT -5.935 -23.750 -5.735 -16.730 ;
      RECT -5.935 -11.770 -5.735 -4.750 ;
      RECT -5.115 -23.750 -4.915 38.000 ;
      RECT -4.705 -23.750 -4.505 38.000 ;
      RECT -4.295 -21.375 -4.095 38.000 ;
      RECT -3.885 -19.000 -3.685 38.000 ;
      RECT -3.475 -16.625 -3.275 38.000 ;
      RECT -3.065 -14.250 -2.865 38.000 ;
      RECT -2.655 -9.500 -2.455 38.000 ;
      RECT -2.245 -7.125 -2.045 38.000 ;
      RECT -1.835 -4.750 -1.635 38.000 ;
      RECT -1.425 -2.375 -1.225 38.000 ;
  END
END sram6t_row_decoder

END LIBRARY
