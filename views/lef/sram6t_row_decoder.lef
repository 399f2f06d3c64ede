VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram6t_row_decoder
  CLASS BLOCK ;
  ORIGIN 8.080 23.750 ;
  FOREIGN sram6t_row_decoder -8.080 -23.750 ;
  SIZE 8.080 BY 61.750 ;
  SYMMETRY X Y ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -8.035 -23.750 -7.835 -11.980 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.625 -23.750 -7.425 -11.980 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -8.035 -11.770 -7.835 0.000 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.625 -11.770 -7.425 0.000 ;
    END
  END A3
  PIN WLEN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -6.395 -9.500 -6.195 0.000 ;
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
        RECT -8.080 -21.475 -0.910 -21.275 ;
        RECT -8.080 -16.725 -0.910 -16.525 ;
        RECT -8.080 -11.975 -0.910 -11.775 ;
        RECT -8.080 -7.225 -0.910 -7.025 ;
        RECT -8.080 -2.475 -0.910 -2.275 ;
        RECT -8.080 2.275 -0.910 2.475 ;
        RECT -8.080 7.025 -0.910 7.225 ;
        RECT -8.080 11.775 -0.910 11.975 ;
        RECT -8.080 16.525 -0.910 16.725 ;
        RECT -8.080 21.275 -0.910 21.475 ;
        RECT -8.080 26.025 -0.910 26.225 ;
        RECT -8.080 30.775 -0.910 30.975 ;
        RECT -8.080 35.525 -0.910 35.725 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -8.080 -23.095 -0.910 -22.895 ;
        RECT -8.080 -19.855 -0.910 -19.655 ;
        RECT -8.080 -18.345 -0.910 -18.145 ;
        RECT -8.080 -15.105 -0.910 -14.905 ;
        RECT -8.080 -13.595 -0.910 -13.395 ;
        RECT -8.080 -10.355 -0.910 -10.155 ;
        RECT -8.080 -8.845 -0.910 -8.645 ;
        RECT -8.080 -5.605 -0.910 -5.405 ;
        RECT -8.080 -4.095 -0.910 -3.895 ;
        RECT -8.080 -0.855 -0.910 -0.655 ;
        RECT -8.080 0.655 -0.910 0.855 ;
        RECT -8.080 3.895 -0.910 4.095 ;
        RECT -8.080 5.405 -0.910 5.605 ;
        RECT -8.080 8.645 -0.910 8.845 ;
        RECT -8.080 10.155 -0.910 10.355 ;
        RECT -8.080 13.395 -0.910 13.595 ;
        RECT -8.080 14.905 -0.910 15.105 ;
        RECT -8.080 18.145 -0.910 18.345 ;
        RECT -8.080 19.655 -0.910 19.855 ;
        RECT -8.080 22.895 -0.910 23.095 ;
        RECT -8.080 24.405 -0.910 24.605 ;
        RECT -8.080 27.645 -0.910 27.845 ;
        RECT -8.080 29.155 -0.910 29.355 ;
        RECT -8.080 32.395 -0.910 32.595 ;
        RECT -8.080 33.905 -0.910 34.105 ;
        RECT -8.080 37.145 -0.910 37.345 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -6.990 -23.625 -6.830 -23.365 ;
      RECT -6.990 -23.115 -6.830 -22.855 ;
      RECT -6.990 -22.015 -6.830 -21.755 ;
      RECT -6.990 -21.505 -6.830 -21.245 ;
      RECT -7.650 -22.690 -7.175 -22.480 ;
      RECT -6.990 -23.625 -6.200 -23.365 ;
      RECT -6.990 -22.015 -6.200 -21.755 ;
      RECT -6.410 -23.625 -6.200 -21.755 ;
      RECT -7.080 -23.185 -6.805 -22.850 ;
      RECT -7.055 -21.480 -6.765 -21.270 ;
      RECT -7.650 -22.690 -7.360 -22.480 ;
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
      RECT -6.990 -9.885 -6.830 -9.625 ;
      RECT -6.990 -10.395 -6.830 -10.135 ;
      RECT -6.990 -11.495 -6.830 -11.235 ;
      RECT -6.990 -12.005 -6.830 -11.745 ;
      RECT -7.650 -10.770 -7.175 -10.560 ;
      RECT -6.990 -9.885 -6.200 -9.625 ;
      RECT -6.990 -11.495 -6.200 -11.235 ;
      RECT -6.410 -11.495 -6.200 -9.625 ;
      RECT -7.080 -10.400 -6.805 -10.065 ;
      RECT -7.055 -11.980 -6.765 -11.770 ;
      RECT -7.650 -10.770 -7.360 -10.560 ;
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
      RECT -6.990 -19.385 -6.830 -19.125 ;
      RECT -6.990 -19.895 -6.830 -19.635 ;
      RECT -6.990 -20.995 -6.830 -20.735 ;
      RECT -6.990 -21.505 -6.830 -21.245 ;
      RECT -5.990 -19.385 -5.830 -19.125 ;
      RECT -5.990 -19.895 -5.830 -19.635 ;
      RECT -5.990 -20.995 -5.830 -20.735 ;
      RECT -5.990 -21.505 -5.830 -21.245 ;
      RECT -4.875 -19.385 -3.355 -19.125 ;
      RECT -4.875 -19.895 -3.355 -19.635 ;
      RECT -4.875 -20.995 -3.355 -20.735 ;
      RECT -4.875 -21.505 -3.355 -21.245 ;
      RECT -7.650 -20.680 -7.175 -20.470 ;
      RECT -6.650 -20.270 -6.175 -20.060 ;
      RECT -5.650 -20.420 -5.175 -20.210 ;
      RECT -6.990 -19.385 -5.830 -19.125 ;
      RECT -5.990 -19.895 -5.200 -19.635 ;
      RECT -6.990 -20.995 -5.200 -20.735 ;
      RECT -5.410 -20.995 -5.200 -19.635 ;
      RECT -4.875 -19.385 -2.815 -19.125 ;
      RECT -4.875 -20.995 -2.815 -20.735 ;
      RECT -3.025 -20.995 -2.815 -19.095 ;
      RECT -7.080 -19.900 -6.805 -19.565 ;
      RECT -4.220 -19.900 -3.945 -19.565 ;
      RECT -7.055 -21.480 -6.765 -21.270 ;
      RECT -6.055 -21.480 -5.765 -21.270 ;
      RECT -4.260 -21.480 -3.970 -21.270 ;
      RECT -7.650 -20.680 -7.360 -20.470 ;
      RECT -6.650 -20.270 -6.360 -20.060 ;
      RECT -3.065 -19.345 -2.775 -19.135 ;
      RECT -6.990 -18.875 -6.830 -18.615 ;
      RECT -6.990 -18.365 -6.830 -18.105 ;
      RECT -6.990 -17.265 -6.830 -17.005 ;
      RECT -6.990 -16.755 -6.830 -16.495 ;
      RECT -5.990 -18.875 -5.830 -18.615 ;
      RECT -5.990 -18.365 -5.830 -18.105 ;
      RECT -5.990 -17.265 -5.830 -17.005 ;
      RECT -5.990 -16.755 -5.830 -16.495 ;
      RECT -4.875 -18.875 -3.355 -18.615 ;
      RECT -4.875 -18.365 -3.355 -18.105 ;
      RECT -4.875 -17.265 -3.355 -17.005 ;
      RECT -4.875 -16.755 -3.355 -16.495 ;
      RECT -7.650 -17.530 -7.175 -17.320 ;
      RECT -6.650 -17.940 -6.175 -17.730 ;
      RECT -5.650 -17.790 -5.175 -17.580 ;
      RECT -6.990 -18.875 -5.830 -18.615 ;
      RECT -5.990 -18.365 -5.200 -18.105 ;
      RECT -6.990 -17.265 -5.200 -17.005 ;
      RECT -5.410 -18.365 -5.200 -17.005 ;
      RECT -4.875 -18.875 -2.815 -18.615 ;
      RECT -4.875 -17.265 -2.815 -17.005 ;
      RECT -3.025 -18.905 -2.815 -17.005 ;
      RECT -7.080 -18.435 -6.805 -18.100 ;
      RECT -4.220 -18.435 -3.945 -18.100 ;
      RECT -7.055 -16.730 -6.765 -16.520 ;
      RECT -6.055 -16.730 -5.765 -16.520 ;
      RECT -4.260 -16.730 -3.970 -16.520 ;
      RECT -7.650 -17.530 -7.360 -17.320 ;
      RECT -6.650 -17.940 -6.360 -17.730 ;
      RECT -3.065 -18.865 -2.775 -18.655 ;
      RECT -6.990 -14.635 -6.830 -14.375 ;
      RECT -6.990 -15.145 -6.830 -14.885 ;
      RECT -6.990 -16.245 -6.830 -15.985 ;
      RECT -6.990 -16.755 -6.830 -16.495 ;
      RECT -5.990 -14.635 -5.830 -14.375 ;
      RECT -5.990 -15.145 -5.830 -14.885 ;
      RECT -5.990 -16.245 -5.830 -15.985 ;
      RECT -5.990 -16.755 -5.830 -16.495 ;
      RECT -4.875 -14.635 -3.355 -14.375 ;
      RECT -4.875 -15.145 -3.355 -14.885 ;
      RECT -4.875 -16.245 -3.355 -15.985 ;
      RECT -4.875 -16.755 -3.355 -16.495 ;
      RECT -7.650 -15.930 -7.175 -15.720 ;
      RECT -6.650 -15.520 -6.175 -15.310 ;
      RECT -5.650 -15.670 -5.175 -15.460 ;
      RECT -6.990 -14.635 -5.830 -14.375 ;
      RECT -5.990 -15.145 -5.200 -14.885 ;
      RECT -6.990 -16.245 -5.200 -15.985 ;
      RECT -5.410 -16.245 -5.200 -14.885 ;
      RECT -4.875 -14.635 -2.815 -14.375 ;
      RECT -4.875 -16.245 -2.815 -15.985 ;
      RECT -3.025 -16.245 -2.815 -14.345 ;
      RECT -7.080 -15.150 -6.805 -14.815 ;
      RECT -4.220 -15.150 -3.945 -14.815 ;
      RECT -7.055 -16.730 -6.765 -16.520 ;
      RECT -6.055 -16.730 -5.765 -16.520 ;
      RECT -4.260 -16.730 -3.970 -16.520 ;
      RECT -7.650 -15.930 -7.360 -15.720 ;
      RECT -6.650 -15.520 -6.360 -15.310 ;
      RECT -3.065 -14.595 -2.775 -14.385 ;
      RECT -6.990 -14.125 -6.830 -13.865 ;
      RECT -6.990 -13.615 -6.830 -13.355 ;
      RECT -6.990 -12.515 -6.830 -12.255 ;
      RECT -6.990 -12.005 -6.830 -11.745 ;
      RECT -5.990 -14.125 -5.830 -13.865 ;
      RECT -5.990 -13.615 -5.830 -13.355 ;
      RECT -5.990 -12.515 -5.830 -12.255 ;
      RECT -5.990 -12.005 -5.830 -11.745 ;
      RECT -4.875 -14.125 -3.355 -13.865 ;
      RECT -4.875 -13.615 -3.355 -13.355 ;
      RECT -4.875 -12.515 -3.355 -12.255 ;
      RECT -4.875 -12.005 -3.355 -11.745 ;
      RECT -7.650 -12.780 -7.175 -12.570 ;
      RECT -6.650 -13.190 -6.175 -12.980 ;
      RECT -5.650 -13.040 -5.175 -12.830 ;
      RECT -6.990 -14.125 -5.830 -13.865 ;
      RECT -5.990 -13.615 -5.200 -13.355 ;
      RECT -6.990 -12.515 -5.200 -12.255 ;
      RECT -5.410 -13.615 -5.200 -12.255 ;
      RECT -4.875 -14.125 -2.815 -13.865 ;
      RECT -4.875 -12.515 -2.815 -12.255 ;
      RECT -3.025 -14.155 -2.815 -12.255 ;
      RECT -7.080 -13.685 -6.805 -13.350 ;
      RECT -4.220 -13.685 -3.945 -13.350 ;
      RECT -7.055 -11.980 -6.765 -11.770 ;
      RECT -6.055 -11.980 -5.765 -11.770 ;
      RECT -4.260 -11.980 -3.970 -11.770 ;
      RECT -7.650 -12.780 -7.360 -12.570 ;
      RECT -6.650 -13.190 -6.360 -12.980 ;
      RECT -3.065 -14.115 -2.775 -13.905 ;
      RECT -6.990 -9.375 -6.830 -9.115 ;
      RECT -6.990 -8.865 -6.830 -8.605 ;
      RECT -6.990 -7.765 -6.830 -7.505 ;
      RECT -6.990 -7.255 -6.830 -6.995 ;
      RECT -5.990 -9.375 -5.830 -9.115 ;
      RECT -5.990 -8.865 -5.830 -8.605 ;
      RECT -5.990 -7.765 -5.830 -7.505 ;
      RECT -5.990 -7.255 -5.830 -6.995 ;
      RECT -4.930 -9.375 -4.770 -9.115 ;
      RECT -4.930 -8.865 -4.770 -8.605 ;
      RECT -4.930 -7.765 -4.770 -7.505 ;
      RECT -4.930 -7.255 -4.770 -6.995 ;
      RECT -3.815 -9.375 -2.295 -9.115 ;
      RECT -3.815 -8.865 -2.295 -8.605 ;
      RECT -3.815 -7.765 -2.295 -7.505 ;
      RECT -3.815 -7.255 -2.295 -6.995 ;
      RECT -7.650 -8.030 -7.175 -7.820 ;
      RECT -6.650 -8.440 -6.175 -8.230 ;
      RECT -5.590 -9.365 -5.115 -9.155 ;
      RECT -4.590 -8.290 -4.115 -8.080 ;
      RECT -6.990 -9.375 -5.830 -9.115 ;
      RECT -5.990 -8.865 -4.770 -8.605 ;
      RECT -4.930 -9.375 -4.140 -9.115 ;
      RECT -6.990 -7.765 -4.140 -7.505 ;
      RECT -4.350 -9.375 -4.140 -7.505 ;
      RECT -3.815 -9.375 -1.755 -9.115 ;
      RECT -3.815 -7.765 -1.755 -7.505 ;
      RECT -1.965 -9.405 -1.755 -7.505 ;
      RECT -7.080 -8.935 -6.805 -8.600 ;
      RECT -3.160 -8.935 -2.885 -8.600 ;
      RECT -7.055 -7.230 -6.765 -7.020 ;
      RECT -6.055 -7.230 -5.765 -7.020 ;
      RECT -4.995 -7.230 -4.705 -7.020 ;
      RECT -3.200 -7.230 -2.910 -7.020 ;
      RECT -7.650 -8.030 -7.360 -7.820 ;
      RECT -6.650 -8.440 -6.360 -8.230 ;
      RECT -5.590 -9.365 -5.300 -9.155 ;
      RECT -2.005 -9.365 -1.715 -9.155 ;
      RECT -6.990 -5.135 -6.830 -4.875 ;
      RECT -6.990 -5.645 -6.830 -5.385 ;
      RECT -6.990 -6.745 -6.830 -6.485 ;
      RECT -6.990 -7.255 -6.830 -6.995 ;
      RECT -5.990 -5.135 -5.830 -4.875 ;
      RECT -5.990 -5.645 -5.830 -5.385 ;
      RECT -5.990 -6.745 -5.830 -6.485 ;
      RECT -5.990 -7.255 -5.830 -6.995 ;
      RECT -4.930 -5.135 -4.770 -4.875 ;
      RECT -4.930 -5.645 -4.770 -5.385 ;
      RECT -4.930 -6.745 -4.770 -6.485 ;
      RECT -4.930 -7.255 -4.770 -6.995 ;
      RECT -3.815 -5.135 -2.295 -4.875 ;
      RECT -3.815 -5.645 -2.295 -5.385 ;
      RECT -3.815 -6.745 -2.295 -6.485 ;
      RECT -3.815 -7.255 -2.295 -6.995 ;
      RECT -7.650 -6.430 -7.175 -6.220 ;
      RECT -6.650 -6.020 -6.175 -5.810 ;
      RECT -5.590 -5.095 -5.115 -4.885 ;
      RECT -4.590 -6.170 -4.115 -5.960 ;
      RECT -6.990 -5.135 -5.830 -4.875 ;
      RECT -5.990 -5.645 -4.770 -5.385 ;
      RECT -4.930 -5.135 -4.140 -4.875 ;
      RECT -6.990 -6.745 -4.140 -6.485 ;
      RECT -4.350 -6.745 -4.140 -4.875 ;
      RECT -3.815 -5.135 -1.755 -4.875 ;
      RECT -3.815 -6.745 -1.755 -6.485 ;
      RECT -1.965 -6.745 -1.755 -4.845 ;
      RECT -7.080 -5.650 -6.805 -5.315 ;
      RECT -3.160 -5.650 -2.885 -5.315 ;
      RECT -7.055 -7.230 -6.765 -7.020 ;
      RECT -6.055 -7.230 -5.765 -7.020 ;
      RECT -4.995 -7.230 -4.705 -7.020 ;
      RECT -3.200 -7.230 -2.910 -7.020 ;
      RECT -7.650 -6.430 -7.360 -6.220 ;
      RECT -6.650 -6.020 -6.360 -5.810 ;
      RECT -5.590 -5.095 -5.300 -4.885 ;
      RECT -2.005 -5.095 -1.715 -4.885 ;
      RECT -6.990 -4.625 -6.830 -4.365 ;
      RECT -6.990 -4.115 -6.830 -3.855 ;
      RECT -6.990 -3.015 -6.830 -2.755 ;
      RECT -6.990 -2.505 -6.830 -2.245 ;
      RECT -5.990 -4.625 -5.830 -4.365 ;
      RECT -5.990 -4.115 -5.830 -3.855 ;
      RECT -5.990 -3.015 -5.830 -2.755 ;
      RECT -5.990 -2.505 -5.830 -2.245 ;
      RECT -4.930 -4.625 -4.770 -4.365 ;
      RECT -4.930 -4.115 -4.770 -3.855 ;
      RECT -4.930 -3.015 -4.770 -2.755 ;
      RECT -4.930 -2.505 -4.770 -2.245 ;
      RECT -3.815 -4.625 -2.295 -4.365 ;
      RECT -3.815 -4.115 -2.295 -3.855 ;
      RECT -3.815 -3.015 -2.295 -2.755 ;
      RECT -3.815 -2.505 -2.295 -2.245 ;
      RECT -7.650 -3.280 -7.175 -3.070 ;
      RECT -6.650 -3.690 -6.175 -3.480 ;
      RECT -5.590 -4.615 -5.115 -4.405 ;
      RECT -4.590 -3.540 -4.115 -3.330 ;
      RECT -6.990 -4.625 -5.830 -4.365 ;
      RECT -5.990 -4.115 -4.770 -3.855 ;
      RECT -4.930 -4.625 -4.140 -4.365 ;
      RECT -6.990 -3.015 -4.140 -2.755 ;
      RECT -4.350 -4.625 -4.140 -2.755 ;
      RECT -3.815 -4.625 -1.755 -4.365 ;
      RECT -3.815 -3.015 -1.755 -2.755 ;
      RECT -1.965 -4.655 -1.755 -2.755 ;
      RECT -7.080 -4.185 -6.805 -3.850 ;
      RECT -3.160 -4.185 -2.885 -3.850 ;
      RECT -7.055 -2.480 -6.765 -2.270 ;
      RECT -6.055 -2.480 -5.765 -2.270 ;
      RECT -4.995 -2.480 -4.705 -2.270 ;
      RECT -3.200 -2.480 -2.910 -2.270 ;
      RECT -7.650 -3.280 -7.360 -3.070 ;
      RECT -6.650 -3.690 -6.360 -3.480 ;
      RECT -5.590 -4.615 -5.300 -4.405 ;
      RECT -2.005 -4.615 -1.715 -4.405 ;
      RECT -6.990 -0.385 -6.830 -0.125 ;
      RECT -6.990 -0.895 -6.830 -0.635 ;
      RECT -6.990 -1.995 -6.830 -1.735 ;
      RECT -6.990 -2.505 -6.830 -2.245 ;
      RECT -5.990 -0.385 -5.830 -0.125 ;
      RECT -5.990 -0.895 -5.830 -0.635 ;
      RECT -5.990 -1.995 -5.830 -1.735 ;
      RECT -5.990 -2.505 -5.830 -2.245 ;
      RECT -4.930 -0.385 -4.770 -0.125 ;
      RECT -4.930 -0.895 -4.770 -0.635 ;
      RECT -4.930 -1.995 -4.770 -1.735 ;
      RECT -4.930 -2.505 -4.770 -2.245 ;
      RECT -3.815 -0.385 -2.295 -0.125 ;
      RECT -3.815 -0.895 -2.295 -0.635 ;
      RECT -3.815 -1.995 -2.295 -1.735 ;
      RECT -3.815 -2.505 -2.295 -2.245 ;
      RECT -7.650 -1.680 -7.175 -1.470 ;
      RECT -6.650 -1.270 -6.175 -1.060 ;
      RECT -5.590 -0.345 -5.115 -0.135 ;
      RECT -4.590 -1.420 -4.115 -1.210 ;
      RECT -6.990 -0.385 -5.830 -0.125 ;
      RECT -5.990 -0.895 -4.770 -0.635 ;
      RECT -4.930 -0.385 -4.140 -0.125 ;
      RECT -6.990 -1.995 -4.140 -1.735 ;
      RECT -4.350 -1.995 -4.140 -0.125 ;
      RECT -3.815 -0.385 -1.755 -0.125 ;
      RECT -3.815 -1.995 -1.755 -1.735 ;
      RECT -1.965 -1.995 -1.755 -0.095 ;
      RECT -7.080 -0.900 -6.805 -0.565 ;
      RECT -3.160 -0.900 -2.885 -0.565 ;
      RECT -7.055 -2.480 -6.765 -2.270 ;
      RECT -6.055 -2.480 -5.765 -2.270 ;
      RECT -4.995 -2.480 -4.705 -2.270 ;
      RECT -3.200 -2.480 -2.910 -2.270 ;
      RECT -7.650 -1.680 -7.360 -1.470 ;
      RECT -6.650 -1.270 -6.360 -1.060 ;
      RECT -5.590 -0.345 -5.300 -0.135 ;
      RECT -2.005 -0.345 -1.715 -0.135 ;
      RECT -6.830 0.125 -6.670 0.385 ;
      RECT -6.830 0.635 -6.670 0.895 ;
      RECT -6.850 1.735 -6.690 1.995 ;
      RECT -6.850 2.245 -6.690 2.505 ;
      RECT -5.510 0.125 -5.350 0.385 ;
      RECT -5.510 0.635 -5.350 0.895 ;
      RECT -5.530 1.735 -5.370 1.995 ;
      RECT -5.530 2.245 -5.370 2.505 ;
      RECT -4.220 0.125 -3.380 0.385 ;
      RECT -4.220 0.635 -3.380 0.895 ;
      RECT -4.195 1.735 -2.335 1.995 ;
      RECT -4.195 2.245 -2.335 2.505 ;
      RECT -7.650 1.470 -7.175 1.680 ;
      RECT -6.330 1.060 -5.855 1.270 ;
      RECT -5.010 1.210 -4.535 1.420 ;
      RECT -6.830 0.125 -5.350 0.385 ;
      RECT -5.510 0.635 -4.560 0.895 ;
      RECT -6.850 1.735 -4.560 1.995 ;
      RECT -4.770 0.635 -4.560 1.995 ;
      RECT -4.220 0.125 -1.755 0.385 ;
      RECT -4.195 1.735 -1.755 1.995 ;
      RECT -1.965 0.095 -1.755 1.995 ;
      RECT -6.920 0.565 -6.645 0.900 ;
      RECT -3.905 0.565 -3.630 0.900 ;
      RECT -6.915 2.270 -6.625 2.480 ;
      RECT -5.595 2.270 -5.305 2.480 ;
      RECT -3.410 2.270 -3.120 2.480 ;
      RECT -7.650 1.470 -7.360 1.680 ;
      RECT -6.330 1.060 -6.040 1.270 ;
      RECT -2.005 0.135 -1.715 0.345 ;
      RECT -6.830 4.365 -6.670 4.625 ;
      RECT -6.830 3.855 -6.670 4.115 ;
      RECT -6.850 2.755 -6.690 3.015 ;
      RECT -6.850 2.245 -6.690 2.505 ;
      RECT -5.510 4.365 -5.350 4.625 ;
      RECT -5.510 3.855 -5.350 4.115 ;
      RECT -5.530 2.755 -5.370 3.015 ;
      RECT -5.530 2.245 -5.370 2.505 ;
      RECT -4.220 4.365 -3.380 4.625 ;
      RECT -4.220 3.855 -3.380 4.115 ;
      RECT -4.195 2.755 -2.335 3.015 ;
      RECT -4.195 2.245 -2.335 2.505 ;
      RECT -7.650 3.070 -7.175 3.280 ;
      RECT -6.330 3.480 -5.855 3.690 ;
      RECT -5.010 3.330 -4.535 3.540 ;
      RECT -6.830 4.365 -5.350 4.625 ;
      RECT -5.510 3.855 -4.560 4.115 ;
      RECT -6.850 2.755 -4.560 3.015 ;
      RECT -4.770 2.755 -4.560 4.115 ;
      RECT -4.220 4.365 -1.755 4.625 ;
      RECT -4.195 2.755 -1.755 3.015 ;
      RECT -1.965 2.755 -1.755 4.655 ;
      RECT -6.920 3.850 -6.645 4.185 ;
      RECT -3.905 3.850 -3.630 4.185 ;
      RECT -6.915 2.270 -6.625 2.480 ;
      RECT -5.595 2.270 -5.305 2.480 ;
      RECT -3.410 2.270 -3.120 2.480 ;
      RECT -7.650 3.070 -7.360 3.280 ;
      RECT -6.330 3.480 -6.040 3.690 ;
      RECT -2.005 4.405 -1.715 4.615 ;
      RECT -6.830 4.875 -6.670 5.135 ;
      RECT -6.830 5.385 -6.670 5.645 ;
      RECT -6.850 6.485 -6.690 6.745 ;
      RECT -6.850 6.995 -6.690 7.255 ;
      RECT -5.510 4.875 -5.350 5.135 ;
      RECT -5.510 5.385 -5.350 5.645 ;
      RECT -5.530 6.485 -5.370 6.745 ;
      RECT -5.530 6.995 -5.370 7.255 ;
      RECT -4.220 4.875 -3.380 5.135 ;
      RECT -4.220 5.385 -3.380 5.645 ;
      RECT -4.195 6.485 -2.335 6.745 ;
      RECT -4.195 6.995 -2.335 7.255 ;
      RECT -7.650 6.220 -7.175 6.430 ;
      RECT -6.330 5.810 -5.855 6.020 ;
      RECT -5.010 5.960 -4.535 6.170 ;
      RECT -6.830 4.875 -5.350 5.135 ;
      RECT -5.510 5.385 -4.560 5.645 ;
      RECT -6.850 6.485 -4.560 6.745 ;
      RECT -4.770 5.385 -4.560 6.745 ;
      RECT -4.220 4.875 -1.755 5.135 ;
      RECT -4.195 6.485 -1.755 6.745 ;
      RECT -1.965 4.845 -1.755 6.745 ;
      RECT -6.920 5.315 -6.645 5.650 ;
      RECT -3.905 5.315 -3.630 5.650 ;
      RECT -6.915 7.020 -6.625 7.230 ;
      RECT -5.595 7.020 -5.305 7.230 ;
      RECT -3.410 7.020 -3.120 7.230 ;
      RECT -7.650 6.220 -7.360 6.430 ;
      RECT -6.330 5.810 -6.040 6.020 ;
      RECT -2.005 4.885 -1.715 5.095 ;
      RECT -6.830 9.115 -6.670 9.375 ;
      RECT -6.830 8.605 -6.670 8.865 ;
      RECT -6.850 7.505 -6.690 7.765 ;
      RECT -6.850 6.995 -6.690 7.255 ;
      RECT -5.510 9.115 -5.350 9.375 ;
      RECT -5.510 8.605 -5.350 8.865 ;
      RECT -5.530 7.505 -5.370 7.765 ;
      RECT -5.530 6.995 -5.370 7.255 ;
      RECT -4.220 9.115 -3.380 9.375 ;
      RECT -4.220 8.605 -3.380 8.865 ;
      RECT -4.195 7.505 -2.335 7.765 ;
      RECT -4.195 6.995 -2.335 7.255 ;
      RECT -7.650 7.820 -7.175 8.030 ;
      RECT -6.330 8.230 -5.855 8.440 ;
      RECT -5.010 8.080 -4.535 8.290 ;
      RECT -6.830 9.115 -5.350 9.375 ;
      RECT -5.510 8.605 -4.560 8.865 ;
      RECT -6.850 7.505 -4.560 7.765 ;
      RECT -4.770 7.505 -4.560 8.865 ;
      RECT -4.220 9.115 -1.755 9.375 ;
      RECT -4.195 7.505 -1.755 7.765 ;
      RECT -1.965 7.505 -1.755 9.405 ;
      RECT -6.920 8.600 -6.645 8.935 ;
      RECT -3.905 8.600 -3.630 8.935 ;
      RECT -6.915 7.020 -6.625 7.230 ;
      RECT -5.595 7.020 -5.305 7.230 ;
      RECT -3.410 7.020 -3.120 7.230 ;
      RECT -7.650 7.820 -7.360 8.030 ;
      RECT -6.330 8.230 -6.040 8.440 ;
      RECT -2.005 9.155 -1.715 9.365 ;
      RECT -6.830 9.625 -6.670 9.885 ;
      RECT -6.830 10.135 -6.670 10.395 ;
      RECT -6.850 11.235 -6.690 11.495 ;
      RECT -6.850 11.745 -6.690 12.005 ;
      RECT -5.510 9.625 -5.350 9.885 ;
      RECT -5.510 10.135 -5.350 10.395 ;
      RECT -5.530 11.235 -5.370 11.495 ;
      RECT -5.530 11.745 -5.370 12.005 ;
      RECT -4.220 9.625 -3.380 9.885 ;
      RECT -4.220 10.135 -3.380 10.395 ;
      RECT -4.195 11.235 -2.335 11.495 ;
      RECT -4.195 11.745 -2.335 12.005 ;
      RECT -7.650 10.970 -7.175 11.180 ;
      RECT -6.330 10.560 -5.855 10.770 ;
      RECT -5.010 10.710 -4.535 10.920 ;
      RECT -6.830 9.625 -5.350 9.885 ;
      RECT -5.510 10.135 -4.560 10.395 ;
      RECT -6.850 11.235 -4.560 11.495 ;
      RECT -4.770 10.135 -4.560 11.495 ;
      RECT -4.220 9.625 -1.755 9.885 ;
      RECT -4.195 11.235 -1.755 11.495 ;
      RECT -1.965 9.595 -1.755 11.495 ;
      RECT -6.920 10.065 -6.645 10.400 ;
      RECT -3.905 10.065 -3.630 10.400 ;
      RECT -6.915 11.770 -6.625 11.980 ;
      RECT -5.595 11.770 -5.305 11.980 ;
      RECT -3.410 11.770 -3.120 11.980 ;
      RECT -7.650 10.970 -7.360 11.180 ;
      RECT -6.330 10.560 -6.040 10.770 ;
      RECT -2.005 9.635 -1.715 9.845 ;
      RECT -6.830 13.865 -6.670 14.125 ;
      RECT -6.830 13.355 -6.670 13.615 ;
      RECT -6.850 12.255 -6.690 12.515 ;
      RECT -6.850 11.745 -6.690 12.005 ;
      RECT -5.510 13.865 -5.350 14.125 ;
      RECT -5.510 13.355 -5.350 13.615 ;
      RECT -5.530 12.255 -5.370 12.515 ;
      RECT -5.530 11.745 -5.370 12.005 ;
      RECT -4.220 13.865 -3.380 14.125 ;
      RECT -4.220 13.355 -3.380 13.615 ;
      RECT -4.195 12.255 -2.335 12.515 ;
      RECT -4.195 11.745 -2.335 12.005 ;
      RECT -7.650 12.570 -7.175 12.780 ;
      RECT -6.330 12.980 -5.855 13.190 ;
      RECT -5.010 12.830 -4.535 13.040 ;
      RECT -6.830 13.865 -5.350 14.125 ;
      RECT -5.510 13.355 -4.560 13.615 ;
      RECT -6.850 12.255 -4.560 12.515 ;
      RECT -4.770 12.255 -4.560 13.615 ;
      RECT -4.220 13.865 -1.755 14.125 ;
      RECT -4.195 12.255 -1.755 12.515 ;
      RECT -1.965 12.255 -1.755 14.155 ;
      RECT -6.920 13.350 -6.645 13.685 ;
      RECT -3.905 13.350 -3.630 13.685 ;
      RECT -6.915 11.770 -6.625 11.980 ;
      RECT -5.595 11.770 -5.305 11.980 ;
      RECT -3.410 11.770 -3.120 11.980 ;
      RECT -7.650 12.570 -7.360 12.780 ;
      RECT -6.330 12.980 -6.040 13.190 ;
      RECT -2.005 13.905 -1.715 14.115 ;
      RECT -6.830 14.375 -6.670 14.635 ;
      RECT -6.830 14.885 -6.670 15.145 ;
      RECT -6.850 15.985 -6.690 16.245 ;
      RECT -6.850 16.495 -6.690 16.755 ;
      RECT -5.510 14.375 -5.350 14.635 ;
      RECT -5.510 14.885 -5.350 15.145 ;
      RECT -5.530 15.985 -5.370 16.245 ;
      RECT -5.530 16.495 -5.370 16.755 ;
      RECT -4.220 14.375 -3.380 14.635 ;
      RECT -4.220 14.885 -3.380 15.145 ;
      RECT -4.195 15.985 -2.335 16.245 ;
      RECT -4.195 16.495 -2.335 16.755 ;
      RECT -7.650 15.720 -7.175 15.930 ;
      RECT -6.330 15.310 -5.855 15.520 ;
      RECT -5.010 15.460 -4.535 15.670 ;
      RECT -6.830 14.375 -5.350 14.635 ;
      RECT -5.510 14.885 -4.560 15.145 ;
      RECT -6.850 15.985 -4.560 16.245 ;
      RECT -4.770 14.885 -4.560 16.245 ;
      RECT -4.220 14.375 -1.755 14.635 ;
      RECT -4.195 15.985 -1.755 16.245 ;
      RECT -1.965 14.345 -1.755 16.245 ;
      RECT -6.920 14.815 -6.645 15.150 ;
      RECT -3.905 14.815 -3.630 15.150 ;
      RECT -6.915 16.520 -6.625 16.730 ;
      RECT -5.595 16.520 -5.305 16.730 ;
      RECT -3.410 16.520 -3.120 16.730 ;
      RECT -7.650 15.720 -7.360 15.930 ;
      RECT -6.330 15.310 -6.040 15.520 ;
      RECT -2.005 14.385 -1.715 14.595 ;
      RECT -6.830 18.615 -6.670 18.875 ;
      RECT -6.830 18.105 -6.670 18.365 ;
      RECT -6.850 17.005 -6.690 17.265 ;
      RECT -6.850 16.495 -6.690 16.755 ;
      RECT -5.510 18.615 -5.350 18.875 ;
      RECT -5.510 18.105 -5.350 18.365 ;
      RECT -5.530 17.005 -5.370 17.265 ;
      RECT -5.530 16.495 -5.370 16.755 ;
      RECT -4.220 18.615 -3.380 18.875 ;
      RECT -4.220 18.105 -3.380 18.365 ;
      RECT -4.195 17.005 -2.335 17.265 ;
      RECT -4.195 16.495 -2.335 16.755 ;
      RECT -7.650 17.320 -7.175 17.530 ;
      RECT -6.330 17.730 -5.855 17.940 ;
      RECT -5.010 17.580 -4.535 17.790 ;
      RECT -6.830 18.615 -5.350 18.875 ;
      RECT -5.510 18.105 -4.560 18.365 ;
      RECT -6.850 17.005 -4.560 17.265 ;
      RECT -4.770 17.005 -4.560 18.365 ;
      RECT -4.220 18.615 -1.755 18.875 ;
      RECT -4.195 17.005 -1.755 17.265 ;
      RECT -1.965 17.005 -1.755 18.905 ;
      RECT -6.920 18.100 -6.645 18.435 ;
      RECT -3.905 18.100 -3.630 18.435 ;
      RECT -6.915 16.520 -6.625 16.730 ;
      RECT -5.595 16.520 -5.305 16.730 ;
      RECT -3.410 16.520 -3.120 16.730 ;
      RECT -7.650 17.320 -7.360 17.530 ;
      RECT -6.330 17.730 -6.040 17.940 ;
      RECT -2.005 18.655 -1.715 18.865 ;
      RECT -6.830 19.125 -6.670 19.385 ;
      RECT -6.830 19.635 -6.670 19.895 ;
      RECT -6.850 20.735 -6.690 20.995 ;
      RECT -6.850 21.245 -6.690 21.505 ;
      RECT -5.510 19.125 -5.350 19.385 ;
      RECT -5.510 19.635 -5.350 19.895 ;
      RECT -5.530 20.735 -5.370 20.995 ;
      RECT -5.530 21.245 -5.370 21.505 ;
      RECT -4.220 19.125 -3.380 19.385 ;
      RECT -4.220 19.635 -3.380 19.895 ;
      RECT -4.195 20.735 -2.335 20.995 ;
      RECT -4.195 21.245 -2.335 21.505 ;
      RECT -7.650 20.470 -7.175 20.680 ;
      RECT -6.330 20.060 -5.855 20.270 ;
      RECT -5.010 20.210 -4.535 20.420 ;
      RECT -6.830 19.125 -5.350 19.385 ;
      RECT -5.510 19.635 -4.560 19.895 ;
      RECT -6.850 20.735 -4.560 20.995 ;
      RECT -4.770 19.635 -4.560 20.995 ;
      RECT -4.220 19.125 -1.755 19.385 ;
      RECT -4.195 20.735 -1.755 20.995 ;
      RECT -1.965 19.095 -1.755 20.995 ;
      RECT -6.920 19.565 -6.645 19.900 ;
      RECT -3.905 19.565 -3.630 19.900 ;
      RECT -6.915 21.270 -6.625 21.480 ;
      RECT -5.595 21.270 -5.305 21.480 ;
      RECT -3.410 21.270 -3.120 21.480 ;
      RECT -7.650 20.470 -7.360 20.680 ;
      RECT -6.330 20.060 -6.040 20.270 ;
      RECT -2.005 19.135 -1.715 19.345 ;
      RECT -6.830 23.365 -6.670 23.625 ;
      RECT -6.830 22.855 -6.670 23.115 ;
      RECT -6.850 21.755 -6.690 22.015 ;
      RECT -6.850 21.245 -6.690 21.505 ;
      RECT -5.510 23.365 -5.350 23.625 ;
      RECT -5.510 22.855 -5.350 23.115 ;
      RECT -5.530 21.755 -5.370 22.015 ;
      RECT -5.530 21.245 -5.370 21.505 ;
      RECT -4.220 23.365 -3.380 23.625 ;
      RECT -4.220 22.855 -3.380 23.115 ;
      RECT -4.195 21.755 -2.335 22.015 ;
      RECT -4.195 21.245 -2.335 21.505 ;
      RECT -7.650 22.070 -7.175 22.280 ;
      RECT -6.330 22.480 -5.855 22.690 ;
      RECT -5.010 22.330 -4.535 22.540 ;
      RECT -6.830 23.365 -5.350 23.625 ;
      RECT -5.510 22.855 -4.560 23.115 ;
      RECT -6.850 21.755 -4.560 22.015 ;
      RECT -4.770 21.755 -4.560 23.115 ;
      RECT -4.220 23.365 -1.755 23.625 ;
      RECT -4.195 21.755 -1.755 22.015 ;
      RECT -1.965 21.755 -1.755 23.655 ;
      RECT -6.920 22.850 -6.645 23.185 ;
      RECT -3.905 22.850 -3.630 23.185 ;
      RECT -6.915 21.270 -6.625 21.480 ;
      RECT -5.595 21.270 -5.305 21.480 ;
      RECT -3.410 21.270 -3.120 21.480 ;
      RECT -7.650 22.070 -7.360 22.280 ;
      RECT -6.330 22.480 -6.040 22.690 ;
      RECT -2.005 23.405 -1.715 23.615 ;
      RECT -6.830 23.875 -6.670 24.135 ;
      RECT -6.830 24.385 -6.670 24.645 ;
      RECT -6.850 25.485 -6.690 25.745 ;
      RECT -6.850 25.995 -6.690 26.255 ;
      RECT -5.510 23.875 -5.350 24.135 ;
      RECT -5.510 24.385 -5.350 24.645 ;
      RECT -5.530 25.485 -5.370 25.745 ;
      RECT -5.530 25.995 -5.370 26.255 ;
      RECT -4.220 23.875 -3.380 24.135 ;
      RECT -4.220 24.385 -3.380 24.645 ;
      RECT -4.195 25.485 -2.335 25.745 ;
      RECT -4.195 25.995 -2.335 26.255 ;
      RECT -7.650 25.220 -7.175 25.430 ;
      RECT -6.330 24.810 -5.855 25.020 ;
      RECT -5.010 24.960 -4.535 25.170 ;
      RECT -6.830 23.875 -5.350 24.135 ;
      RECT -5.510 24.385 -4.560 24.645 ;
      RECT -6.850 25.485 -4.560 25.745 ;
      RECT -4.770 24.385 -4.560 25.745 ;
      RECT -4.220 23.875 -1.755 24.135 ;
      RECT -4.195 25.485 -1.755 25.745 ;
      RECT -1.965 23.845 -1.755 25.745 ;
      RECT -6.920 24.315 -6.645 24.650 ;
      RECT -3.905 24.315 -3.630 24.650 ;
      RECT -6.915 26.020 -6.625 26.230 ;
      RECT -5.595 26.020 -5.305 26.230 ;
      RECT -3.410 26.020 -3.120 26.230 ;
      RECT -7.650 25.220 -7.360 25.430 ;
      RECT -6.330 24.810 -6.040 25.020 ;
      RECT -2.005 23.885 -1.715 24.095 ;
      RECT -6.830 28.115 -6.670 28.375 ;
      RECT -6.830 27.605 -6.670 27.865 ;
      RECT -6.850 26.505 -6.690 26.765 ;
      RECT -6.850 25.995 -6.690 26.255 ;
      RECT -5.510 28.115 -5.350 28.375 ;
      RECT -5.510 27.605 -5.350 27.865 ;
      RECT -5.530 26.505 -5.370 26.765 ;
      RECT -5.530 25.995 -5.370 26.255 ;
      RECT -4.220 28.115 -3.380 28.375 ;
      RECT -4.220 27.605 -3.380 27.865 ;
      RECT -4.195 26.505 -2.335 26.765 ;
      RECT -4.195 25.995 -2.335 26.255 ;
      RECT -7.650 26.820 -7.175 27.030 ;
      RECT -6.330 27.230 -5.855 27.440 ;
      RECT -5.010 27.080 -4.535 27.290 ;
      RECT -6.830 28.115 -5.350 28.375 ;
      RECT -5.510 27.605 -4.560 27.865 ;
      RECT -6.850 26.505 -4.560 26.765 ;
      RECT -4.770 26.505 -4.560 27.865 ;
      RECT -4.220 28.115 -1.755 28.375 ;
      RECT -4.195 26.505 -1.755 26.765 ;
      RECT -1.965 26.505 -1.755 28.405 ;
      RECT -6.920 27.600 -6.645 27.935 ;
      RECT -3.905 27.600 -3.630 27.935 ;
      RECT -6.915 26.020 -6.625 26.230 ;
      RECT -5.595 26.020 -5.305 26.230 ;
      RECT -3.410 26.020 -3.120 26.230 ;
      RECT -7.650 26.820 -7.360 27.030 ;
      RECT -6.330 27.230 -6.040 27.440 ;
      RECT -2.005 28.155 -1.715 28.365 ;
      RECT -6.830 28.625 -6.670 28.885 ;
      RECT -6.830 29.135 -6.670 29.395 ;
      RECT -6.850 30.235 -6.690 30.495 ;
      RECT -6.850 30.745 -6.690 31.005 ;
      RECT -5.510 28.625 -5.350 28.885 ;
      RECT -5.510 29.135 -5.350 29.395 ;
      RECT -5.530 30.235 -5.370 30.495 ;
      RECT -5.530 30.745 -5.370 31.005 ;
      RECT -4.220 28.625 -3.380 28.885 ;
      RECT -4.220 29.135 -3.380 29.395 ;
      RECT -4.195 30.235 -2.335 30.495 ;
      RECT -4.195 30.745 -2.335 31.005 ;
      RECT -7.650 29.970 -7.175 30.180 ;
      RECT -6.330 29.560 -5.855 29.770 ;
      RECT -5.010 29.710 -4.535 29.920 ;
      RECT -6.830 28.625 -5.350 28.885 ;
      RECT -5.510 29.135 -4.560 29.395 ;
      RECT -6.850 30.235 -4.560 30.495 ;
      RECT -4.770 29.135 -4.560 30.495 ;
      RECT -4.220 28.625 -1.755 28.885 ;
      RECT -4.195 30.235 -1.755 30.495 ;
      RECT -1.965 28.595 -1.755 30.495 ;
      RECT -6.920 29.065 -6.645 29.400 ;
      RECT -3.905 29.065 -3.630 29.400 ;
      RECT -6.915 30.770 -6.625 30.980 ;
      RECT -5.595 30.770 -5.305 30.980 ;
      RECT -3.410 30.770 -3.120 30.980 ;
      RECT -7.650 29.970 -7.360 30.180 ;
      RECT -6.330 29.560 -6.040 29.770 ;
      RECT -2.005 28.635 -1.715 28.845 ;
      RECT -6.830 32.865 -6.670 33.125 ;
      RECT -6.830 32.355 -6.670 32.615 ;
      RECT -6.850 31.255 -6.690 31.515 ;
      RECT -6.850 30.745 -6.690 31.005 ;
      RECT -5.510 32.865 -5.350 33.125 ;
      RECT -5.510 32.355 -5.350 32.615 ;
      RECT -5.530 31.255 -5.370 31.515 ;
      RECT -5.530 30.745 -5.370 31.005 ;
      RECT -4.220 32.865 -3.380 33.125 ;
      RECT -4.220 32.355 -3.380 32.615 ;
      RECT -4.195 31.255 -2.335 31.515 ;
      RECT -4.195 30.745 -2.335 31.005 ;
      RECT -7.650 31.570 -7.175 31.780 ;
      RECT -6.330 31.980 -5.855 32.190 ;
      RECT -5.010 31.830 -4.535 32.040 ;
      RECT -6.830 32.865 -5.350 33.125 ;
      RECT -5.510 32.355 -4.560 32.615 ;
      RECT -6.850 31.255 -4.560 31.515 ;
      RECT -4.770 31.255 -4.560 32.615 ;
      RECT -4.220 32.865 -1.755 33.125 ;
      RECT -4.195 31.255 -1.755 31.515 ;
      RECT -1.965 31.255 -1.755 33.155 ;
      RECT -6.920 32.350 -6.645 32.685 ;
      RECT -3.905 32.350 -3.630 32.685 ;
      RECT -6.915 30.770 -6.625 30.980 ;
      RECT -5.595 30.770 -5.305 30.980 ;
      RECT -3.410 30.770 -3.120 30.980 ;
      RECT -7.650 31.570 -7.360 31.780 ;
      RECT -6.330 31.980 -6.040 32.190 ;
      RECT -2.005 32.905 -1.715 33.115 ;
      RECT -6.830 33.375 -6.670 33.635 ;
      RECT -6.830 33.885 -6.670 34.145 ;
      RECT -6.850 34.985 -6.690 35.245 ;
      RECT -6.850 35.495 -6.690 35.755 ;
      RECT -5.510 33.375 -5.350 33.635 ;
      RECT -5.510 33.885 -5.350 34.145 ;
      RECT -5.530 34.985 -5.370 35.245 ;
      RECT -5.530 35.495 -5.370 35.755 ;
      RECT -4.220 33.375 -3.380 33.635 ;
      RECT -4.220 33.885 -3.380 34.145 ;
      RECT -4.195 34.985 -2.335 35.245 ;
      RECT -4.195 35.495 -2.335 35.755 ;
      RECT -7.650 34.720 -7.175 34.930 ;
      RECT -6.330 34.310 -5.855 34.520 ;
      RECT -5.010 34.460 -4.535 34.670 ;
      RECT -6.830 33.375 -5.350 33.635 ;
      RECT -5.510 33.885 -4.560 34.145 ;
      RECT -6.850 34.985 -4.560 35.245 ;
      RECT -4.770 33.885 -4.560 35.245 ;
      RECT -4.220 33.375 -1.755 33.635 ;
      RECT -4.195 34.985 -1.755 35.245 ;
      RECT -1.965 33.345 -1.755 35.245 ;
      RECT -6.920 33.815 -6.645 34.150 ;
      RECT -3.905 33.815 -3.630 34.150 ;
      RECT -6.915 35.520 -6.625 35.730 ;
      RECT -5.595 35.520 -5.305 35.730 ;
      RECT -3.410 35.520 -3.120 35.730 ;
      RECT -7.650 34.720 -7.360 34.930 ;
      RECT -6.330 34.310 -6.040 34.520 ;
      RECT -2.005 33.385 -1.715 33.595 ;
      RECT -6.830 37.615 -6.670 37.875 ;
      RECT -6.830 37.105 -6.670 37.365 ;
      RECT -6.850 36.005 -6.690 36.265 ;
      RECT -6.850 35.495 -6.690 35.755 ;
      RECT -5.510 37.615 -5.350 37.875 ;
      RECT -5.510 37.105 -5.350 37.365 ;
      RECT -5.530 36.005 -5.370 36.265 ;
      RECT -5.530 35.495 -5.370 35.755 ;
      RECT -4.220 37.615 -3.380 37.875 ;
      RECT -4.220 37.105 -3.380 37.365 ;
      RECT -4.195 36.005 -2.335 36.265 ;
      RECT -4.195 35.495 -2.335 35.755 ;
      RECT -7.650 36.320 -7.175 36.530 ;
      RECT -6.330 36.730 -5.855 36.940 ;
      RECT -5.010 36.580 -4.535 36.790 ;
      RECT -6.830 37.615 -5.350 37.875 ;
      RECT -5.510 37.105 -4.560 37.365 ;
      RECT -6.850 36.005 -4.560 36.265 ;
      RECT -4.770 36.005 -4.560 37.365 ;
      RECT -4.220 37.615 -1.755 37.875 ;
      RECT -4.195 36.005 -1.755 36.265 ;
      RECT -1.965 36.005 -1.755 37.905 ;
      RECT -6.920 37.100 -6.645 37.435 ;
      RECT -3.905 37.100 -3.630 37.435 ;
      RECT -6.915 35.520 -6.625 35.730 ;
      RECT -5.595 35.520 -5.305 35.730 ;
      RECT -3.410 35.520 -3.120 35.730 ;
      RECT -7.650 36.320 -7.360 36.530 ;
      RECT -6.330 36.730 -6.040 36.940 ;
      RECT -2.005 37.655 -1.715 37.865 ;
      RECT -7.840 -21.505 -2.110 -21.245 ;
      RECT -7.820 -21.455 -7.560 -21.295 ;
      RECT -7.840 -16.755 -2.110 -16.495 ;
      RECT -7.820 -16.705 -7.560 -16.545 ;
      RECT -7.840 -12.005 -2.110 -11.745 ;
      RECT -7.820 -11.955 -7.560 -11.795 ;
      RECT -7.840 -7.255 -2.110 -6.995 ;
      RECT -7.820 -7.205 -7.560 -7.045 ;
      RECT -7.840 -2.505 -2.110 -2.245 ;
      RECT -7.820 -2.455 -7.560 -2.295 ;
      RECT -7.840 2.245 -2.110 2.505 ;
      RECT -7.820 2.295 -7.560 2.455 ;
      RECT -7.840 6.995 -2.110 7.255 ;
      RECT -7.820 7.045 -7.560 7.205 ;
      RECT -7.840 11.745 -2.110 12.005 ;
      RECT -7.820 11.795 -7.560 11.955 ;
      RECT -7.840 16.495 -2.110 16.755 ;
      RECT -7.820 16.545 -7.560 16.705 ;
      RECT -7.840 21.245 -2.110 21.505 ;
      RECT -7.820 21.295 -7.560 21.455 ;
      RECT -7.840 25.995 -2.110 26.255 ;
      RECT -7.820 26.045 -7.560 26.205 ;
      RECT -7.840 30.745 -2.110 31.005 ;
      RECT -7.820 30.795 -7.560 30.955 ;
      RECT -7.840 35.495 -2.110 35.755 ;
      RECT -7.820 35.545 -7.560 35.705 ;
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
      RECT -8.080 -22.685 -7.360 -22.485 ;
      RECT -7.260 -22.275 -6.160 -22.075 ;
      RECT -7.670 -23.610 -2.710 -23.410 ;
      RECT -6.850 -22.685 -1.510 -22.485 ;
      RECT -8.080 -10.765 -7.360 -10.565 ;
      RECT -7.260 -11.175 -6.160 -10.975 ;
      RECT -7.670 -9.840 -2.710 -9.640 ;
      RECT -6.850 -10.765 -1.510 -10.565 ;
      RECT -7.650 -20.675 -6.560 -20.475 ;
      RECT -7.260 -20.265 -6.360 -20.065 ;
      RECT -5.210 -19.340 -2.775 -19.140 ;
      RECT -7.650 -17.525 -6.560 -17.325 ;
      RECT -8.080 -17.935 -6.360 -17.735 ;
      RECT -4.800 -18.860 -2.775 -18.660 ;
      RECT -7.670 -15.925 -6.950 -15.725 ;
      RECT -7.260 -15.515 -6.360 -15.315 ;
      RECT -4.390 -14.590 -2.775 -14.390 ;
      RECT -7.670 -12.775 -6.950 -12.575 ;
      RECT -8.080 -13.185 -6.360 -12.985 ;
      RECT -3.980 -14.110 -2.775 -13.910 ;
      RECT -7.650 -8.025 -6.560 -7.825 ;
      RECT -7.260 -8.435 -6.360 -8.235 ;
      RECT -6.440 -9.360 -5.300 -9.160 ;
      RECT -3.570 -9.360 -1.715 -9.160 ;
      RECT -7.650 -6.425 -6.560 -6.225 ;
      RECT -8.080 -6.015 -6.360 -5.815 ;
      RECT -6.440 -5.090 -5.300 -4.890 ;
      RECT -3.160 -5.090 -1.715 -4.890 ;
      RECT -7.670 -3.275 -6.950 -3.075 ;
      RECT -7.260 -3.685 -6.360 -3.485 ;
      RECT -6.440 -4.610 -5.300 -4.410 ;
      RECT -2.750 -4.610 -1.715 -4.410 ;
      RECT -7.670 -1.675 -6.950 -1.475 ;
      RECT -8.080 -1.265 -6.360 -1.065 ;
      RECT -6.440 -0.340 -5.300 -0.140 ;
      RECT -2.435 -0.340 -1.715 -0.140 ;
      RECT -7.650 1.475 -4.920 1.675 ;
      RECT -6.330 1.065 -3.280 1.265 ;
      RECT -7.650 3.075 -4.510 3.275 ;
      RECT -6.330 3.485 -3.280 3.685 ;
      RECT -7.650 6.225 -4.100 6.425 ;
      RECT -6.330 5.815 -3.280 6.015 ;
      RECT -7.650 7.825 -3.690 8.025 ;
      RECT -6.330 8.235 -3.280 8.435 ;
      RECT -7.650 10.975 -4.920 11.175 ;
      RECT -6.330 10.565 -2.870 10.765 ;
      RECT -7.650 12.575 -4.510 12.775 ;
      RECT -6.330 12.985 -2.870 13.185 ;
      RECT -7.650 15.725 -4.100 15.925 ;
      RECT -6.330 15.315 -2.870 15.515 ;
      RECT -7.650 17.325 -3.690 17.525 ;
      RECT -6.330 17.735 -2.870 17.935 ;
      RECT -7.650 20.475 -4.920 20.675 ;
      RECT -6.330 20.065 -2.460 20.265 ;
      RECT -7.650 22.075 -4.510 22.275 ;
      RECT -6.330 22.485 -2.460 22.685 ;
      RECT -7.650 25.225 -4.100 25.425 ;
      RECT -6.330 24.815 -2.460 25.015 ;
      RECT -7.650 26.825 -3.690 27.025 ;
      RECT -6.330 27.235 -2.460 27.435 ;
      RECT -7.650 29.975 -4.920 30.175 ;
      RECT -6.330 29.565 -2.050 29.765 ;
      RECT -7.650 31.575 -4.510 31.775 ;
      RECT -6.330 31.985 -2.050 32.185 ;
      RECT -7.650 34.725 -4.100 34.925 ;
      RECT -6.330 34.315 -2.050 34.515 ;
      RECT -7.650 36.325 -3.690 36.525 ;
      RECT -6.330 36.735 -2.050 36.935 ;
    LAYER Metal3 ;
      RECT -7.215 -23.750 -7.015 -14.355 ;
      RECT -7.215 -11.770 -7.015 -2.375 ;
      RECT -6.805 -23.750 -6.605 -16.730 ;
      RECT -6.805 -11.770 -6.605 -4.750 ;
      RECT -5.985 -23.750 -5.785 38.000 ;
      RECT -5.575 -23.750 -5.375 38.000 ;
      RECT -5.165 -21.375 -4.965 38.000 ;
      RECT -4.755 -19.000 -4.555 38.000 ;
      RECT -4.345 -16.625 -4.145 38.000 ;
      RECT -3.935 -14.250 -3.735 38.000 ;
      RECT -3.525 -9.500 -3.325 38.000 ;
      RECT -3.115 -7.125 -2.915 38.000 ;
      RECT -2.705 -4.750 -2.505 38.000 ;
      RECT -2.295 -2.375 -2.095 38.000 ;
  END
END sram6t_row_decoder

END LIBRARY
