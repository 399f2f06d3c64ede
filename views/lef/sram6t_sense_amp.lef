VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram6t_sense_amp
  CLASS BLOCK ;
  ORIGIN 0.175 0.000 ;
  FOREIGN sram6t_sense_amp -0.175 0.000 ;
  SIZE 2.680 BY 21.345 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 0.730 0.540 0.990 ;
        RECT 0.000 0.000 0.160 0.990 ;
        RECT 0.000 0.730 0.540 0.990 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 0.730 1.950 0.990 ;
        RECT 2.170 0.000 2.330 0.990 ;
        RECT 1.790 0.730 2.330 0.990 ;
    END
  END BLB
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 8.765 2.505 8.965 ;
    END
  END PRE_N
  PIN SAE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.915 0.970 1.415 1.260 ;
        RECT 0.915 4.925 1.415 5.215 ;
        RECT -0.175 11.380 2.505 11.580 ;
    END
  END SAE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.400 17.110 0.600 18.930 ;
        RECT 1.730 12.100 1.930 16.125 ;
        RECT 0.400 18.785 0.600 21.345 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 1.780 2.505 1.980 ;
        RECT -0.175 2.465 2.505 2.665 ;
        RECT -0.175 3.285 2.505 3.485 ;
        RECT -0.175 4.105 2.505 4.305 ;
        RECT -0.175 8.255 2.505 8.455 ;
        RECT -0.175 9.330 2.505 9.530 ;
        RECT -0.175 12.655 2.505 12.855 ;
        RECT -0.175 14.240 2.505 14.440 ;
        RECT -0.175 17.665 2.505 17.865 ;
        RECT -0.175 20.235 2.505 20.435 ;
        RECT -0.175 20.800 2.505 21.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 5.605 2.505 5.805 ;
        RECT -0.175 6.315 2.505 6.515 ;
        RECT -0.175 10.235 2.505 10.435 ;
        RECT -0.175 15.145 2.505 15.345 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.845 0.985 1.005 1.245 ;
      RECT 0.380 1.240 0.540 1.500 ;
      RECT 0.845 1.495 1.005 1.755 ;
      RECT 0.380 1.750 0.540 2.010 ;
      RECT 1.325 0.985 1.485 1.245 ;
      RECT 1.790 1.240 1.950 1.500 ;
      RECT 1.325 1.495 1.485 1.755 ;
      RECT 1.790 1.750 1.950 2.010 ;
      RECT 0.845 0.970 1.485 1.260 ;
      RECT 0.355 1.735 0.565 2.025 ;
      RECT 0.380 2.315 0.540 2.575 ;
      RECT 0.380 1.880 0.540 2.445 ;
      RECT 1.765 1.735 1.975 2.025 ;
      RECT 1.790 2.315 1.950 2.575 ;
      RECT 1.790 1.880 1.950 2.445 ;
      RECT 0.340 3.925 0.500 4.185 ;
      RECT 0.845 4.205 1.005 4.465 ;
      RECT 0.340 4.485 0.500 4.745 ;
      RECT 0.845 4.740 1.005 5.000 ;
      RECT 0.340 4.995 0.500 5.255 ;
      RECT 1.830 3.925 1.990 4.185 ;
      RECT 1.325 4.205 1.485 4.465 ;
      RECT 1.830 4.485 1.990 4.745 ;
      RECT 1.325 4.740 1.485 5.000 ;
      RECT 1.830 4.995 1.990 5.255 ;
      RECT -0.005 1.240 0.540 1.500 ;
      RECT -0.005 1.240 0.155 4.185 ;
      RECT -0.005 3.925 0.500 4.185 ;
      RECT 1.790 1.240 2.335 1.500 ;
      RECT 2.175 1.240 2.335 4.185 ;
      RECT 1.830 3.925 2.335 4.185 ;
      RECT 0.845 1.495 1.005 4.465 ;
      RECT 1.325 1.495 1.485 4.465 ;
      RECT -0.030 2.830 0.180 3.120 ;
      RECT 1.300 2.830 1.510 3.120 ;
      RECT 2.150 3.650 2.360 3.940 ;
      RECT 0.820 3.650 1.030 3.940 ;
      RECT 0.260 4.470 0.580 4.760 ;
      RECT 1.750 4.470 2.070 4.760 ;
      RECT 0.845 4.725 1.485 5.015 ;
      RECT 1.085 4.870 1.245 5.215 ;
      RECT 1.060 4.925 1.270 5.215 ;
      RECT 0.340 5.575 0.500 5.835 ;
      RECT 0.340 5.125 0.500 5.705 ;
      RECT 0.315 5.560 0.525 5.850 ;
      RECT 1.830 5.575 1.990 5.835 ;
      RECT 1.830 5.125 1.990 5.705 ;
      RECT 1.805 5.560 2.015 5.850 ;
      RECT 0.415 6.285 0.575 6.545 ;
      RECT 0.785 6.540 0.945 6.800 ;
      RECT 0.415 6.795 0.575 7.055 ;
      RECT 1.755 6.285 1.915 6.545 ;
      RECT 1.385 6.540 1.545 6.800 ;
      RECT 1.755 6.795 1.915 7.055 ;
      RECT 0.390 6.120 0.600 6.560 ;
      RECT 0.415 7.715 0.575 7.975 ;
      RECT 0.845 7.970 1.005 8.230 ;
      RECT 0.415 8.225 0.575 8.485 ;
      RECT -0.015 8.480 0.145 8.740 ;
      RECT 0.415 8.735 0.575 8.995 ;
      RECT 0.495 8.735 0.865 8.995 ;
      RECT -0.015 8.480 0.145 8.995 ;
      RECT -0.040 8.640 0.170 9.090 ;
      RECT 0.785 6.540 0.945 8.995 ;
      RECT 0.415 6.795 0.575 7.975 ;
      RECT 0.390 8.210 0.600 8.500 ;
      RECT 0.350 8.155 0.605 8.555 ;
      RECT 1.730 6.120 1.940 6.560 ;
      RECT 1.755 7.715 1.915 7.975 ;
      RECT 1.325 7.970 1.485 8.230 ;
      RECT 1.755 8.225 1.915 8.485 ;
      RECT 2.185 8.480 2.345 8.740 ;
      RECT 1.755 8.735 1.915 8.995 ;
      RECT 1.465 8.735 1.835 8.995 ;
      RECT 2.185 8.480 2.345 8.995 ;
      RECT 2.160 8.640 2.370 9.090 ;
      RECT 1.385 6.540 1.545 8.995 ;
      RECT 1.755 6.795 1.915 7.975 ;
      RECT 1.730 8.210 1.940 8.500 ;
      RECT 1.725 8.155 1.980 8.555 ;
      RECT 1.085 9.300 1.245 9.560 ;
      RECT 1.005 9.285 1.325 9.575 ;
      RECT 0.760 6.680 0.970 6.970 ;
      RECT 1.360 6.680 1.570 6.970 ;
      RECT 0.395 7.180 0.605 7.470 ;
      RECT 1.725 7.180 1.935 7.470 ;
      RECT 0.415 10.205 0.575 10.465 ;
      RECT -0.015 10.460 0.145 10.720 ;
      RECT 0.845 10.940 1.005 11.200 ;
      RECT 0.415 11.195 0.575 11.455 ;
      RECT 1.755 10.205 1.915 10.465 ;
      RECT 2.185 10.460 2.345 10.720 ;
      RECT 1.325 10.940 1.485 11.200 ;
      RECT 1.755 11.195 1.915 11.455 ;
      RECT 0.390 10.040 0.600 10.480 ;
      RECT 0.415 12.115 0.575 12.375 ;
      RECT 0.785 12.370 0.945 12.630 ;
      RECT 0.415 12.625 0.575 12.885 ;
      RECT 0.415 13.135 0.575 13.395 ;
      RECT 0.045 13.390 0.205 13.650 ;
      RECT 0.415 13.645 0.575 13.905 ;
      RECT 0.415 12.625 0.575 13.395 ;
      RECT 0.845 10.940 1.005 12.630 ;
      RECT 0.415 11.195 0.575 12.375 ;
      RECT 0.390 12.610 0.600 12.900 ;
      RECT -0.015 10.460 0.145 13.650 ;
      RECT 0.395 12.100 0.605 12.390 ;
      RECT 0.395 13.630 0.605 14.070 ;
      RECT 1.730 10.040 1.940 10.480 ;
      RECT 1.085 14.210 1.245 14.470 ;
      RECT 1.005 14.195 1.325 14.485 ;
      RECT 0.775 10.925 0.985 11.215 ;
      RECT 1.345 10.775 1.555 11.215 ;
      RECT -0.040 11.335 0.170 11.625 ;
      RECT 2.160 11.335 2.370 11.625 ;
      RECT 2.185 10.460 2.345 11.610 ;
      RECT 1.755 11.195 1.915 12.375 ;
      RECT 1.725 12.100 1.935 12.390 ;
      RECT 0.415 15.115 0.575 15.375 ;
      RECT 0.045 15.370 0.205 15.630 ;
      RECT 0.785 15.850 0.945 16.110 ;
      RECT 0.415 16.105 0.575 16.365 ;
      RECT 1.755 15.115 1.915 15.375 ;
      RECT 1.385 15.370 1.545 15.630 ;
      RECT 1.755 15.625 1.915 15.885 ;
      RECT 0.390 14.950 0.600 15.390 ;
      RECT 0.415 17.125 0.575 17.385 ;
      RECT 0.845 17.380 1.005 17.640 ;
      RECT 0.415 17.635 0.575 17.895 ;
      RECT 0.415 18.145 0.575 18.405 ;
      RECT 0.845 18.400 1.005 18.660 ;
      RECT 0.415 18.655 0.575 18.915 ;
      RECT 0.415 17.635 0.575 18.405 ;
      RECT 0.415 19.165 0.575 19.425 ;
      RECT 0.045 19.445 0.205 19.705 ;
      RECT 0.045 19.925 0.205 20.185 ;
      RECT 0.415 20.205 0.575 20.465 ;
      RECT 0.415 18.655 0.575 19.425 ;
      RECT 0.390 20.190 0.600 20.630 ;
      RECT 0.785 15.850 0.945 18.660 ;
      RECT 0.415 16.105 0.575 17.385 ;
      RECT 0.390 17.620 0.600 17.910 ;
      RECT 0.045 15.370 0.205 20.185 ;
      RECT 0.395 17.110 0.605 17.400 ;
      RECT 0.395 18.640 0.605 19.080 ;
      RECT 1.730 14.950 1.940 15.390 ;
      RECT 1.755 17.125 1.915 17.385 ;
      RECT 1.385 17.380 1.545 17.640 ;
      RECT 1.755 17.635 1.915 17.895 ;
      RECT 1.385 15.370 1.545 17.640 ;
      RECT 1.755 15.625 1.915 17.385 ;
      RECT 1.730 17.620 1.940 18.060 ;
      RECT 1.085 20.770 1.245 21.030 ;
      RECT 1.005 20.755 1.325 21.045 ;
      RECT 0.760 15.835 0.970 16.125 ;
      RECT 1.360 15.835 1.570 16.125 ;
      RECT 1.360 15.980 1.570 16.390 ;
      RECT 0.390 16.245 0.600 16.535 ;
      RECT 1.360 16.245 1.570 16.535 ;
      RECT 1.730 16.655 1.940 16.945 ;
      RECT 1.730 16.800 1.940 17.255 ;
      RECT 0.020 16.655 0.230 16.945 ;
    LAYER Metal2 ;
      RECT -0.070 2.875 1.830 3.075 ;
      RECT 0.500 3.695 2.400 3.895 ;
      RECT 0.275 4.515 2.055 4.715 ;
      RECT 0.290 6.725 1.010 6.925 ;
      RECT 1.320 6.725 2.040 6.925 ;
      RECT 0.250 7.180 0.750 7.470 ;
      RECT 1.580 7.180 2.080 7.470 ;
      RECT 0.250 12.100 0.750 12.390 ;
      RECT 0.250 13.630 0.750 13.920 ;
      RECT 0.305 10.970 1.025 11.170 ;
      RECT 1.305 10.970 2.025 11.170 ;
      RECT 1.580 12.100 2.080 12.390 ;
      RECT 0.250 17.110 0.750 17.400 ;
      RECT 0.250 18.640 0.750 18.930 ;
      RECT 0.290 15.880 1.010 16.080 ;
      RECT 1.320 15.880 2.040 16.080 ;
      RECT 0.350 16.290 1.610 16.490 ;
      RECT -0.020 16.700 1.980 16.900 ;
    LAYER Metal3 ;
      RECT -0.070 1.735 0.130 4.350 ;
      RECT 0.545 2.830 0.745 6.970 ;
      RECT 1.585 2.830 1.785 6.970 ;
      RECT 0.400 12.100 0.600 13.920 ;
      RECT 0.400 7.180 0.600 11.215 ;
      RECT 1.730 7.180 1.930 11.215 ;
      RECT 1.065 0.970 1.265 11.625 ;
      RECT 0.400 13.630 0.600 16.125 ;
      RECT -0.070 5.560 0.130 15.390 ;
      RECT 2.200 1.735 2.400 21.045 ;
  END
END sram6t_sense_amp

END LIBRARY
