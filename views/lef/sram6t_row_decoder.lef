VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram6t_row_decoder
  CLASS BLOCK ;
  ORIGIN 19.425 0.000 ;
  FOREIGN sram6t_row_decoder -19.425 0.000 ;
  SIZE 19.425 BY 38.000 ;
  SYMMETRY X Y ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -19.380 0.000 -19.180 38.000 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -18.970 0.000 -18.770 38.000 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -18.560 0.000 -18.360 38.000 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -18.150 0.000 -17.950 38.000 ;
    END
  END A3
  PIN WLEN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -16.100 0.000 -15.900 38.000 ;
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
        RECT -19.380 2.275 -0.910 2.475 ;
        RECT -19.380 7.025 -0.910 7.225 ;
        RECT -19.380 11.775 -0.910 11.975 ;
        RECT -19.380 16.525 -0.910 16.725 ;
        RECT -19.380 21.275 -0.910 21.475 ;
        RECT -19.380 26.025 -0.910 26.225 ;
        RECT -19.380 30.775 -0.910 30.975 ;
        RECT -19.380 35.525 -0.910 35.725 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -19.380 0.655 -0.910 0.855 ;
        RECT -19.380 3.895 -0.910 4.095 ;
        RECT -19.380 5.405 -0.910 5.605 ;
        RECT -19.380 8.645 -0.910 8.845 ;
        RECT -19.380 10.155 -0.910 10.355 ;
        RECT -19.380 13.395 -0.910 13.595 ;
        RECT -19.380 14.905 -0.910 15.105 ;
        RECT -19.380 18.145 -0.910 18.345 ;
        RECT -19.380 19.655 -0.910 19.855 ;
        RECT -19.380 22.895 -0.910 23.095 ;
        RECT -19.380 24.405 -0.910 24.605 ;
        RECT -19.380 27.645 -0.910 27.845 ;
        RECT -19.380 29.155 -0.910 29.355 ;
        RECT -19.380 32.395 -0.910 32.595 ;
        RECT -19.380 33.905 -0.910 34.105 ;
        RECT -19.380 37.145 -0.910 37.345 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -15.075 0.125 -14.915 0.385 ;
      RECT -15.075 0.635 -14.915 0.895 ;
      RECT -15.075 1.735 -14.915 1.995 ;
      RECT -15.075 2.245 -14.915 2.505 ;
      RECT -15.735 1.060 -15.260 1.270 ;
      RECT -15.075 0.125 -14.285 0.385 ;
      RECT -15.075 1.735 -14.285 1.995 ;
      RECT -14.495 0.125 -14.285 1.995 ;
      RECT -15.165 0.565 -14.890 0.900 ;
      RECT -15.140 2.270 -14.850 2.480 ;
      RECT -15.735 1.060 -15.445 1.270 ;
      RECT -15.075 4.365 -14.915 4.625 ;
      RECT -15.075 3.855 -14.915 4.115 ;
      RECT -15.075 2.755 -14.915 3.015 ;
      RECT -15.075 2.245 -14.915 2.505 ;
      RECT -15.735 3.480 -15.260 3.690 ;
      RECT -15.075 4.365 -14.285 4.625 ;
      RECT -15.075 2.755 -14.285 3.015 ;
      RECT -14.495 2.755 -14.285 4.625 ;
      RECT -15.165 3.850 -14.890 4.185 ;
      RECT -15.140 2.270 -14.850 2.480 ;
      RECT -15.735 3.480 -15.445 3.690 ;
      RECT -15.075 4.875 -14.915 5.135 ;
      RECT -15.075 5.385 -14.915 5.645 ;
      RECT -15.075 6.485 -14.915 6.745 ;
      RECT -15.075 6.995 -14.915 7.255 ;
      RECT -15.735 5.810 -15.260 6.020 ;
      RECT -15.075 4.875 -14.285 5.135 ;
      RECT -15.075 6.485 -14.285 6.745 ;
      RECT -14.495 4.875 -14.285 6.745 ;
      RECT -15.165 5.315 -14.890 5.650 ;
      RECT -15.140 7.020 -14.850 7.230 ;
      RECT -15.735 5.810 -15.445 6.020 ;
      RECT -15.075 9.115 -14.915 9.375 ;
      RECT -15.075 8.605 -14.915 8.865 ;
      RECT -15.075 7.505 -14.915 7.765 ;
      RECT -15.075 6.995 -14.915 7.255 ;
      RECT -15.735 8.230 -15.260 8.440 ;
      RECT -15.075 9.115 -14.285 9.375 ;
      RECT -15.075 7.505 -14.285 7.765 ;
      RECT -14.495 7.505 -14.285 9.375 ;
      RECT -15.165 8.600 -14.890 8.935 ;
      RECT -15.140 7.020 -14.850 7.230 ;
      RECT -15.735 8.230 -15.445 8.440 ;
      RECT -15.075 9.625 -14.915 9.885 ;
      RECT -15.075 10.135 -14.915 10.395 ;
      RECT -15.075 11.235 -14.915 11.495 ;
      RECT -15.075 11.745 -14.915 12.005 ;
      RECT -14.075 9.625 -13.915 9.885 ;
      RECT -14.075 10.135 -13.915 10.395 ;
      RECT -14.075 11.235 -13.915 11.495 ;
      RECT -14.075 11.745 -13.915 12.005 ;
      RECT -13.065 9.625 -12.905 9.885 ;
      RECT -13.065 10.135 -12.905 10.395 ;
      RECT -12.925 11.235 -12.765 11.495 ;
      RECT -12.925 11.745 -12.765 12.005 ;
      RECT -15.735 10.970 -15.260 11.180 ;
      RECT -14.735 10.560 -14.260 10.770 ;
      RECT -13.735 10.710 -13.260 10.920 ;
      RECT -15.075 9.625 -13.915 9.885 ;
      RECT -14.075 10.135 -13.285 10.395 ;
      RECT -15.075 11.235 -13.285 11.495 ;
      RECT -13.495 10.135 -13.285 11.495 ;
      RECT -13.065 9.625 -12.190 9.885 ;
      RECT -12.925 11.235 -12.190 11.495 ;
      RECT -12.400 9.595 -12.190 11.495 ;
      RECT -15.165 10.065 -14.890 10.400 ;
      RECT -13.090 10.065 -12.815 10.400 ;
      RECT -15.140 11.770 -14.850 11.980 ;
      RECT -14.140 11.770 -13.850 11.980 ;
      RECT -12.990 11.770 -12.700 11.980 ;
      RECT -15.735 10.970 -15.445 11.180 ;
      RECT -14.735 10.560 -14.445 10.770 ;
      RECT -12.440 9.635 -12.150 9.845 ;
      RECT -15.075 13.865 -14.915 14.125 ;
      RECT -15.075 13.355 -14.915 13.615 ;
      RECT -15.075 12.255 -14.915 12.515 ;
      RECT -15.075 11.745 -14.915 12.005 ;
      RECT -14.075 13.865 -13.915 14.125 ;
      RECT -14.075 13.355 -13.915 13.615 ;
      RECT -14.075 12.255 -13.915 12.515 ;
      RECT -14.075 11.745 -13.915 12.005 ;
      RECT -13.065 13.865 -12.905 14.125 ;
      RECT -13.065 13.355 -12.905 13.615 ;
      RECT -12.925 12.255 -12.765 12.515 ;
      RECT -12.925 11.745 -12.765 12.005 ;
      RECT -15.735 12.570 -15.260 12.780 ;
      RECT -14.735 12.980 -14.260 13.190 ;
      RECT -13.735 12.830 -13.260 13.040 ;
      RECT -15.075 13.865 -13.915 14.125 ;
      RECT -14.075 13.355 -13.285 13.615 ;
      RECT -15.075 12.255 -13.285 12.515 ;
      RECT -13.495 12.255 -13.285 13.615 ;
      RECT -13.065 13.865 -12.190 14.125 ;
      RECT -12.925 12.255 -12.190 12.515 ;
      RECT -12.400 12.255 -12.190 14.155 ;
      RECT -15.165 13.350 -14.890 13.685 ;
      RECT -13.090 13.350 -12.815 13.685 ;
      RECT -15.140 11.770 -14.850 11.980 ;
      RECT -14.140 11.770 -13.850 11.980 ;
      RECT -12.990 11.770 -12.700 11.980 ;
      RECT -15.735 12.570 -15.445 12.780 ;
      RECT -14.735 12.980 -14.445 13.190 ;
      RECT -12.440 13.905 -12.150 14.115 ;
      RECT -15.075 14.375 -14.915 14.635 ;
      RECT -15.075 14.885 -14.915 15.145 ;
      RECT -15.075 15.985 -14.915 16.245 ;
      RECT -15.075 16.495 -14.915 16.755 ;
      RECT -14.075 14.375 -13.915 14.635 ;
      RECT -14.075 14.885 -13.915 15.145 ;
      RECT -14.075 15.985 -13.915 16.245 ;
      RECT -14.075 16.495 -13.915 16.755 ;
      RECT -13.065 14.375 -12.905 14.635 ;
      RECT -13.065 14.885 -12.905 15.145 ;
      RECT -12.925 15.985 -12.765 16.245 ;
      RECT -12.925 16.495 -12.765 16.755 ;
      RECT -15.735 15.720 -15.260 15.930 ;
      RECT -14.735 15.310 -14.260 15.520 ;
      RECT -13.735 15.460 -13.260 15.670 ;
      RECT -15.075 14.375 -13.915 14.635 ;
      RECT -14.075 14.885 -13.285 15.145 ;
      RECT -15.075 15.985 -13.285 16.245 ;
      RECT -13.495 14.885 -13.285 16.245 ;
      RECT -13.065 14.375 -12.190 14.635 ;
      RECT -12.925 15.985 -12.190 16.245 ;
      RECT -12.400 14.345 -12.190 16.245 ;
      RECT -15.165 14.815 -14.890 15.150 ;
      RECT -13.090 14.815 -12.815 15.150 ;
      RECT -15.140 16.520 -14.850 16.730 ;
      RECT -14.140 16.520 -13.850 16.730 ;
      RECT -12.990 16.520 -12.700 16.730 ;
      RECT -15.735 15.720 -15.445 15.930 ;
      RECT -14.735 15.310 -14.445 15.520 ;
      RECT -12.440 14.385 -12.150 14.595 ;
      RECT -15.075 18.615 -14.915 18.875 ;
      RECT -15.075 18.105 -14.915 18.365 ;
      RECT -15.075 17.005 -14.915 17.265 ;
      RECT -15.075 16.495 -14.915 16.755 ;
      RECT -14.075 18.615 -13.915 18.875 ;
      RECT -14.075 18.105 -13.915 18.365 ;
      RECT -14.075 17.005 -13.915 17.265 ;
      RECT -14.075 16.495 -13.915 16.755 ;
      RECT -13.065 18.615 -12.905 18.875 ;
      RECT -13.065 18.105 -12.905 18.365 ;
      RECT -12.925 17.005 -12.765 17.265 ;
      RECT -12.925 16.495 -12.765 16.755 ;
      RECT -15.735 17.320 -15.260 17.530 ;
      RECT -14.735 17.730 -14.260 17.940 ;
      RECT -13.735 17.580 -13.260 17.790 ;
      RECT -15.075 18.615 -13.915 18.875 ;
      RECT -14.075 18.105 -13.285 18.365 ;
      RECT -15.075 17.005 -13.285 17.265 ;
      RECT -13.495 17.005 -13.285 18.365 ;
      RECT -13.065 18.615 -12.190 18.875 ;
      RECT -12.925 17.005 -12.190 17.265 ;
      RECT -12.400 17.005 -12.190 18.905 ;
      RECT -15.165 18.100 -14.890 18.435 ;
      RECT -13.090 18.100 -12.815 18.435 ;
      RECT -15.140 16.520 -14.850 16.730 ;
      RECT -14.140 16.520 -13.850 16.730 ;
      RECT -12.990 16.520 -12.700 16.730 ;
      RECT -15.735 17.320 -15.445 17.530 ;
      RECT -14.735 17.730 -14.445 17.940 ;
      RECT -12.440 18.655 -12.150 18.865 ;
      RECT -15.075 19.125 -14.915 19.385 ;
      RECT -15.075 19.635 -14.915 19.895 ;
      RECT -15.075 20.735 -14.915 20.995 ;
      RECT -15.075 21.245 -14.915 21.505 ;
      RECT -14.075 19.125 -13.915 19.385 ;
      RECT -14.075 19.635 -13.915 19.895 ;
      RECT -14.075 20.735 -13.915 20.995 ;
      RECT -14.075 21.245 -13.915 21.505 ;
      RECT -13.015 19.125 -12.855 19.385 ;
      RECT -13.015 19.635 -12.855 19.895 ;
      RECT -13.015 20.735 -12.855 20.995 ;
      RECT -13.015 21.245 -12.855 21.505 ;
      RECT -12.005 19.125 -11.845 19.385 ;
      RECT -12.005 19.635 -11.845 19.895 ;
      RECT -11.865 20.735 -11.705 20.995 ;
      RECT -11.865 21.245 -11.705 21.505 ;
      RECT -15.735 20.470 -15.260 20.680 ;
      RECT -14.735 20.060 -14.260 20.270 ;
      RECT -13.675 19.135 -13.200 19.345 ;
      RECT -12.675 20.210 -12.200 20.420 ;
      RECT -15.075 19.125 -13.915 19.385 ;
      RECT -14.075 19.635 -12.855 19.895 ;
      RECT -13.015 19.125 -12.225 19.385 ;
      RECT -15.075 20.735 -12.225 20.995 ;
      RECT -12.435 19.125 -12.225 20.995 ;
      RECT -12.005 19.125 -11.130 19.385 ;
      RECT -11.865 20.735 -11.130 20.995 ;
      RECT -11.340 19.095 -11.130 20.995 ;
      RECT -15.165 19.565 -14.890 19.900 ;
      RECT -12.030 19.565 -11.755 19.900 ;
      RECT -15.140 21.270 -14.850 21.480 ;
      RECT -14.140 21.270 -13.850 21.480 ;
      RECT -13.080 21.270 -12.790 21.480 ;
      RECT -11.930 21.270 -11.640 21.480 ;
      RECT -15.735 20.470 -15.445 20.680 ;
      RECT -14.735 20.060 -14.445 20.270 ;
      RECT -13.675 19.135 -13.385 19.345 ;
      RECT -11.380 19.135 -11.090 19.345 ;
      RECT -15.075 23.365 -14.915 23.625 ;
      RECT -15.075 22.855 -14.915 23.115 ;
      RECT -15.075 21.755 -14.915 22.015 ;
      RECT -15.075 21.245 -14.915 21.505 ;
      RECT -14.075 23.365 -13.915 23.625 ;
      RECT -14.075 22.855 -13.915 23.115 ;
      RECT -14.075 21.755 -13.915 22.015 ;
      RECT -14.075 21.245 -13.915 21.505 ;
      RECT -13.015 23.365 -12.855 23.625 ;
      RECT -13.015 22.855 -12.855 23.115 ;
      RECT -13.015 21.755 -12.855 22.015 ;
      RECT -13.015 21.245 -12.855 21.505 ;
      RECT -12.005 23.365 -11.845 23.625 ;
      RECT -12.005 22.855 -11.845 23.115 ;
      RECT -11.865 21.755 -11.705 22.015 ;
      RECT -11.865 21.245 -11.705 21.505 ;
      RECT -15.735 22.070 -15.260 22.280 ;
      RECT -14.735 22.480 -14.260 22.690 ;
      RECT -13.675 23.405 -13.200 23.615 ;
      RECT -12.675 22.330 -12.200 22.540 ;
      RECT -15.075 23.365 -13.915 23.625 ;
      RECT -14.075 22.855 -12.855 23.115 ;
      RECT -13.015 23.365 -12.225 23.625 ;
      RECT -15.075 21.755 -12.225 22.015 ;
      RECT -12.435 21.755 -12.225 23.625 ;
      RECT -12.005 23.365 -11.130 23.625 ;
      RECT -11.865 21.755 -11.130 22.015 ;
      RECT -11.340 21.755 -11.130 23.655 ;
      RECT -15.165 22.850 -14.890 23.185 ;
      RECT -12.030 22.850 -11.755 23.185 ;
      RECT -15.140 21.270 -14.850 21.480 ;
      RECT -14.140 21.270 -13.850 21.480 ;
      RECT -13.080 21.270 -12.790 21.480 ;
      RECT -11.930 21.270 -11.640 21.480 ;
      RECT -15.735 22.070 -15.445 22.280 ;
      RECT -14.735 22.480 -14.445 22.690 ;
      RECT -13.675 23.405 -13.385 23.615 ;
      RECT -11.380 23.405 -11.090 23.615 ;
      RECT -15.075 23.875 -14.915 24.135 ;
      RECT -15.075 24.385 -14.915 24.645 ;
      RECT -15.075 25.485 -14.915 25.745 ;
      RECT -15.075 25.995 -14.915 26.255 ;
      RECT -14.075 23.875 -13.915 24.135 ;
      RECT -14.075 24.385 -13.915 24.645 ;
      RECT -14.075 25.485 -13.915 25.745 ;
      RECT -14.075 25.995 -13.915 26.255 ;
      RECT -13.015 23.875 -12.855 24.135 ;
      RECT -13.015 24.385 -12.855 24.645 ;
      RECT -13.015 25.485 -12.855 25.745 ;
      RECT -13.015 25.995 -12.855 26.255 ;
      RECT -12.005 23.875 -11.845 24.135 ;
      RECT -12.005 24.385 -11.845 24.645 ;
      RECT -11.865 25.485 -11.705 25.745 ;
      RECT -11.865 25.995 -11.705 26.255 ;
      RECT -15.735 25.220 -15.260 25.430 ;
      RECT -14.735 24.810 -14.260 25.020 ;
      RECT -13.675 23.885 -13.200 24.095 ;
      RECT -12.675 24.960 -12.200 25.170 ;
      RECT -15.075 23.875 -13.915 24.135 ;
      RECT -14.075 24.385 -12.855 24.645 ;
      RECT -13.015 23.875 -12.225 24.135 ;
      RECT -15.075 25.485 -12.225 25.745 ;
      RECT -12.435 23.875 -12.225 25.745 ;
      RECT -12.005 23.875 -11.130 24.135 ;
      RECT -11.865 25.485 -11.130 25.745 ;
      RECT -11.340 23.845 -11.130 25.745 ;
      RECT -15.165 24.315 -14.890 24.650 ;
      RECT -12.030 24.315 -11.755 24.650 ;
      RECT -15.140 26.020 -14.850 26.230 ;
      RECT -14.140 26.020 -13.850 26.230 ;
      RECT -13.080 26.020 -12.790 26.230 ;
      RECT -11.930 26.020 -11.640 26.230 ;
      RECT -15.735 25.220 -15.445 25.430 ;
      RECT -14.735 24.810 -14.445 25.020 ;
      RECT -13.675 23.885 -13.385 24.095 ;
      RECT -11.380 23.885 -11.090 24.095 ;
      RECT -15.075 28.115 -14.915 28.375 ;
      RECT -15.075 27.605 -14.915 27.865 ;
      RECT -15.075 26.505 -14.915 26.765 ;
      RECT -15.075 25.995 -14.915 26.255 ;
      RECT -14.075 28.115 -13.915 28.375 ;
      RECT -14.075 27.605 -13.915 27.865 ;
      RECT -14.075 26.505 -13.915 26.765 ;
      RECT -14.075 25.995 -13.915 26.255 ;
      RECT -13.015 28.115 -12.855 28.375 ;
      RECT -13.015 27.605 -12.855 27.865 ;
      RECT -13.015 26.505 -12.855 26.765 ;
      RECT -13.015 25.995 -12.855 26.255 ;
      RECT -12.005 28.115 -11.845 28.375 ;
      RECT -12.005 27.605 -11.845 27.865 ;
      RECT -11.865 26.505 -11.705 26.765 ;
      RECT -11.865 25.995 -11.705 26.255 ;
      RECT -15.735 26.820 -15.260 27.030 ;
      RECT -14.735 27.230 -14.260 27.440 ;
      RECT -13.675 28.155 -13.200 28.365 ;
      RECT -12.675 27.080 -12.200 27.290 ;
      RECT -15.075 28.115 -13.915 28.375 ;
      RECT -14.075 27.605 -12.855 27.865 ;
      RECT -13.015 28.115 -12.225 28.375 ;
      RECT -15.075 26.505 -12.225 26.765 ;
      RECT -12.435 26.505 -12.225 28.375 ;
      RECT -12.005 28.115 -11.130 28.375 ;
      RECT -11.865 26.505 -11.130 26.765 ;
      RECT -11.340 26.505 -11.130 28.405 ;
      RECT -15.165 27.600 -14.890 27.935 ;
      RECT -12.030 27.600 -11.755 27.935 ;
      RECT -15.140 26.020 -14.850 26.230 ;
      RECT -14.140 26.020 -13.850 26.230 ;
      RECT -13.080 26.020 -12.790 26.230 ;
      RECT -11.930 26.020 -11.640 26.230 ;
      RECT -15.735 26.820 -15.445 27.030 ;
      RECT -14.735 27.230 -14.445 27.440 ;
      RECT -13.675 28.155 -13.385 28.365 ;
      RECT -11.380 28.155 -11.090 28.365 ;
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
      RECT -16.035 2.245 -2.110 2.505 ;
      RECT -15.960 2.295 -15.700 2.455 ;
      RECT -7.005 2.295 -6.745 2.455 ;
      RECT -16.035 6.995 -2.110 7.255 ;
      RECT -15.960 7.045 -15.700 7.205 ;
      RECT -7.005 7.045 -6.745 7.205 ;
      RECT -16.035 11.745 -2.110 12.005 ;
      RECT -15.960 11.795 -15.700 11.955 ;
      RECT -7.005 11.795 -6.745 11.955 ;
      RECT -16.035 16.495 -2.110 16.755 ;
      RECT -15.960 16.545 -15.700 16.705 ;
      RECT -7.005 16.545 -6.745 16.705 ;
      RECT -16.035 21.245 -2.110 21.505 ;
      RECT -15.960 21.295 -15.700 21.455 ;
      RECT -7.005 21.295 -6.745 21.455 ;
      RECT -16.035 25.995 -2.110 26.255 ;
      RECT -15.960 26.045 -15.700 26.205 ;
      RECT -7.005 26.045 -6.745 26.205 ;
      RECT -16.035 30.745 -2.110 31.005 ;
      RECT -15.960 30.795 -15.700 30.955 ;
      RECT -7.005 30.795 -6.745 30.955 ;
      RECT -16.035 35.495 -2.110 35.755 ;
      RECT -15.960 35.545 -15.700 35.705 ;
      RECT -7.005 35.545 -6.745 35.705 ;
      RECT -10.835 4.670 -10.235 4.830 ;
      RECT -10.640 3.850 -10.430 5.650 ;
      RECT -1.355 4.670 -0.755 4.830 ;
      RECT -1.160 3.850 -0.950 5.650 ;
      RECT -10.835 9.420 -10.235 9.580 ;
      RECT -10.640 8.600 -10.430 10.400 ;
      RECT -1.355 9.420 -0.755 9.580 ;
      RECT -1.160 8.600 -0.950 10.400 ;
      RECT -10.835 14.170 -10.235 14.330 ;
      RECT -10.640 13.350 -10.430 15.150 ;
      RECT -1.355 14.170 -0.755 14.330 ;
      RECT -1.160 13.350 -0.950 15.150 ;
      RECT -10.835 18.920 -10.235 19.080 ;
      RECT -10.640 18.100 -10.430 19.900 ;
      RECT -1.355 18.920 -0.755 19.080 ;
      RECT -1.160 18.100 -0.950 19.900 ;
      RECT -10.835 23.670 -10.235 23.830 ;
      RECT -10.640 22.850 -10.430 24.650 ;
      RECT -1.355 23.670 -0.755 23.830 ;
      RECT -1.160 22.850 -0.950 24.650 ;
      RECT -10.835 28.420 -10.235 28.580 ;
      RECT -10.640 27.600 -10.430 29.400 ;
      RECT -1.355 28.420 -0.755 28.580 ;
      RECT -1.160 27.600 -0.950 29.400 ;
      RECT -10.835 33.170 -10.235 33.330 ;
      RECT -10.640 32.350 -10.430 34.150 ;
      RECT -1.355 33.170 -0.755 33.330 ;
      RECT -1.160 32.350 -0.950 34.150 ;
    LAYER Metal2 ;
      RECT -19.425 1.065 -15.445 1.265 ;
      RECT -17.785 1.475 -14.245 1.675 ;
      RECT -19.015 3.485 -15.445 3.685 ;
      RECT -17.375 3.075 -14.245 3.275 ;
      RECT -18.605 5.815 -15.445 6.015 ;
      RECT -16.965 6.225 -14.245 6.425 ;
      RECT -18.195 8.235 -15.445 8.435 ;
      RECT -16.555 7.825 -14.245 8.025 ;
      RECT -17.375 10.975 -15.445 11.175 ;
      RECT -17.785 10.565 -14.445 10.765 ;
      RECT -12.440 9.640 -9.770 9.840 ;
      RECT -17.375 12.575 -15.445 12.775 ;
      RECT -19.425 12.985 -14.445 13.185 ;
      RECT -12.440 13.910 -9.360 14.110 ;
      RECT -19.015 15.725 -15.445 15.925 ;
      RECT -17.785 15.315 -14.445 15.515 ;
      RECT -12.440 14.390 -8.950 14.590 ;
      RECT -19.015 17.325 -15.445 17.525 ;
      RECT -19.425 17.735 -14.445 17.935 ;
      RECT -12.440 18.660 -8.540 18.860 ;
      RECT -16.555 20.475 -15.445 20.675 ;
      RECT -16.965 20.065 -14.445 20.265 ;
      RECT -16.145 19.140 -13.385 19.340 ;
      RECT -11.380 19.140 -8.130 19.340 ;
      RECT -16.555 22.075 -15.445 22.275 ;
      RECT -18.605 22.485 -14.445 22.685 ;
      RECT -16.145 23.410 -13.385 23.610 ;
      RECT -11.380 23.410 -7.720 23.610 ;
      RECT -18.195 25.225 -15.445 25.425 ;
      RECT -16.965 24.815 -14.445 25.015 ;
      RECT -16.145 23.890 -13.385 24.090 ;
      RECT -11.380 23.890 -7.310 24.090 ;
      RECT -18.195 26.825 -15.445 27.025 ;
      RECT -18.605 27.235 -14.445 27.435 ;
      RECT -16.145 28.160 -13.385 28.360 ;
      RECT -11.380 28.160 -6.900 28.360 ;
      RECT -10.060 1.475 -6.490 1.675 ;
      RECT -8.420 1.065 -5.320 1.265 ;
      RECT -9.650 3.075 -6.490 3.275 ;
      RECT -8.420 3.485 -5.320 3.685 ;
      RECT -9.240 6.225 -6.490 6.425 ;
      RECT -8.420 5.815 -5.320 6.015 ;
      RECT -8.830 7.825 -6.490 8.025 ;
      RECT -8.420 8.235 -5.320 8.435 ;
      RECT -10.060 10.975 -6.490 11.175 ;
      RECT -8.010 10.565 -5.320 10.765 ;
      RECT -9.650 12.575 -6.490 12.775 ;
      RECT -8.010 12.985 -5.320 13.185 ;
      RECT -9.240 15.725 -6.490 15.925 ;
      RECT -8.010 15.315 -5.320 15.515 ;
      RECT -8.830 17.325 -6.490 17.525 ;
      RECT -8.010 17.735 -5.320 17.935 ;
      RECT -10.060 20.475 -6.490 20.675 ;
      RECT -7.600 20.065 -5.320 20.265 ;
      RECT -9.650 22.075 -6.490 22.275 ;
      RECT -7.600 22.485 -5.320 22.685 ;
      RECT -9.240 25.225 -6.490 25.425 ;
      RECT -7.600 24.815 -5.320 25.015 ;
      RECT -8.830 26.825 -6.490 27.025 ;
      RECT -7.600 27.235 -5.320 27.435 ;
      RECT -10.060 29.975 -6.490 30.175 ;
      RECT -7.190 29.565 -5.320 29.765 ;
      RECT -9.650 31.575 -6.490 31.775 ;
      RECT -7.190 31.985 -5.320 32.185 ;
      RECT -9.240 34.725 -6.490 34.925 ;
      RECT -7.190 34.315 -5.320 34.515 ;
      RECT -8.830 36.325 -6.490 36.525 ;
      RECT -7.190 36.735 -5.320 36.935 ;
    LAYER Metal3 ;
      RECT -17.740 0.000 -17.540 38.000 ;
      RECT -17.330 0.000 -17.130 38.000 ;
      RECT -16.920 0.000 -16.720 38.000 ;
      RECT -16.510 0.000 -16.310 38.000 ;
      RECT -10.835 0.000 -10.635 38.000 ;
      RECT -10.425 0.000 -10.225 38.000 ;
      RECT -10.015 0.000 -9.815 38.000 ;
      RECT -9.605 0.000 -9.405 38.000 ;
      RECT -9.195 0.000 -8.995 38.000 ;
      RECT -8.785 0.000 -8.585 38.000 ;
      RECT -8.375 0.000 -8.175 38.000 ;
      RECT -7.965 0.000 -7.765 38.000 ;
      RECT -7.555 0.000 -7.355 38.000 ;
      RECT -7.145 0.000 -6.945 38.000 ;
  END
END sram6t_row_decoder

END LIBRARY
