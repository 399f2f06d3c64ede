VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram6t_sense_amp
  CLASS BLOCK ;
  ORIGIN 0.175 0.000 ;
  FOREIGN sram6t_sense_amp -0.175 0.000 ;
  SIZE 2.680 BY 20.835 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.475 0.730 0.635 0.990 ;
        RECT 0.000 0.000 0.160 0.990 ;
        RECT 0.000 0.730 0.635 0.990 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.695 0.730 1.855 0.990 ;
        RECT 2.170 0.000 2.330 0.990 ;
        RECT 1.695 0.730 2.330 0.990 ;
    END
  END BLB
  PIN SAE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.915 0.970 1.415 1.260 ;
        RECT 0.915 4.925 1.415 5.215 ;
        RECT -0.175 10.870 2.505 11.070 ;
    END
  END SAE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.400 16.600 0.600 18.420 ;
        RECT 1.730 11.590 1.930 15.615 ;
        RECT 0.400 18.275 0.600 20.835 ;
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
        RECT -0.175 8.820 2.505 9.020 ;
        RECT -0.175 12.145 2.505 12.345 ;
        RECT -0.175 13.730 2.505 13.930 ;
        RECT -0.175 17.155 2.505 17.355 ;
        RECT -0.175 19.725 2.505 19.925 ;
        RECT -0.175 20.290 2.505 20.490 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 5.605 2.505 5.805 ;
        RECT -0.175 6.315 2.505 6.515 ;
        RECT -0.175 9.725 2.505 9.925 ;
        RECT -0.175 14.635 2.505 14.835 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.845 0.985 1.005 1.245 ;
      RECT 0.475 1.240 0.635 1.500 ;
      RECT 0.845 1.495 1.005 1.755 ;
      RECT 0.475 1.750 0.635 2.010 ;
      RECT 1.325 0.985 1.485 1.245 ;
      RECT 1.695 1.240 1.855 1.500 ;
      RECT 1.325 1.495 1.485 1.755 ;
      RECT 1.695 1.750 1.855 2.010 ;
      RECT 0.845 0.970 1.485 1.260 ;
      RECT 0.450 1.735 0.660 2.025 ;
      RECT 0.475 2.315 0.635 2.575 ;
      RECT 0.475 1.880 0.635 2.445 ;
      RECT 1.670 1.735 1.880 2.025 ;
      RECT 1.695 2.315 1.855 2.575 ;
      RECT 1.695 1.880 1.855 2.445 ;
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
      RECT -0.005 1.240 0.635 1.500 ;
      RECT -0.005 1.240 0.155 4.185 ;
      RECT -0.005 3.925 0.500 4.185 ;
      RECT 1.695 1.240 2.335 1.500 ;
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
      RECT 0.785 6.540 0.945 8.230 ;
      RECT 0.415 6.795 0.575 7.975 ;
      RECT 0.390 8.210 0.600 8.650 ;
      RECT 1.730 6.120 1.940 6.560 ;
      RECT 1.755 7.715 1.915 7.975 ;
      RECT 1.325 7.970 1.485 8.230 ;
      RECT 1.755 8.225 1.915 8.485 ;
      RECT 1.385 6.540 1.545 8.230 ;
      RECT 1.755 6.795 1.915 7.975 ;
      RECT 1.730 8.210 1.940 8.650 ;
      RECT 1.085 8.790 1.245 9.050 ;
      RECT 1.005 8.775 1.325 9.065 ;
      RECT 0.760 6.680 0.970 6.970 ;
      RECT 1.360 6.680 1.570 6.970 ;
      RECT 0.395 7.180 0.605 7.470 ;
      RECT 1.725 7.180 1.935 7.470 ;
      RECT 0.415 9.695 0.575 9.955 ;
      RECT -0.015 9.950 0.145 10.210 ;
      RECT 0.845 10.430 1.005 10.690 ;
      RECT 0.415 10.685 0.575 10.945 ;
      RECT 1.755 9.695 1.915 9.955 ;
      RECT 2.185 9.950 2.345 10.210 ;
      RECT 1.325 10.430 1.485 10.690 ;
      RECT 1.755 10.685 1.915 10.945 ;
      RECT 0.390 9.530 0.600 9.970 ;
      RECT 0.415 11.605 0.575 11.865 ;
      RECT 0.785 11.860 0.945 12.120 ;
      RECT 0.415 12.115 0.575 12.375 ;
      RECT 0.415 12.625 0.575 12.885 ;
      RECT 0.045 12.880 0.205 13.140 ;
      RECT 0.415 13.135 0.575 13.395 ;
      RECT 0.415 12.115 0.575 12.885 ;
      RECT 0.845 10.430 1.005 12.120 ;
      RECT 0.415 10.685 0.575 11.865 ;
      RECT 0.390 12.100 0.600 12.390 ;
      RECT -0.015 9.950 0.145 13.140 ;
      RECT 0.395 11.590 0.605 11.880 ;
      RECT 0.395 13.120 0.605 13.560 ;
      RECT 1.730 9.530 1.940 9.970 ;
      RECT 1.085 13.700 1.245 13.960 ;
      RECT 1.005 13.685 1.325 13.975 ;
      RECT 0.775 10.415 0.985 10.705 ;
      RECT 1.345 10.265 1.555 10.705 ;
      RECT -0.040 10.825 0.170 11.115 ;
      RECT 2.160 10.825 2.370 11.115 ;
      RECT 2.185 9.950 2.345 11.100 ;
      RECT 1.755 10.685 1.915 11.865 ;
      RECT 1.725 11.590 1.935 11.880 ;
      RECT 0.415 14.605 0.575 14.865 ;
      RECT 0.045 14.860 0.205 15.120 ;
      RECT 0.785 15.340 0.945 15.600 ;
      RECT 0.415 15.595 0.575 15.855 ;
      RECT 1.755 14.605 1.915 14.865 ;
      RECT 1.385 14.860 1.545 15.120 ;
      RECT 1.755 15.115 1.915 15.375 ;
      RECT 0.390 14.440 0.600 14.880 ;
      RECT 0.415 16.615 0.575 16.875 ;
      RECT 0.845 16.870 1.005 17.130 ;
      RECT 0.415 17.125 0.575 17.385 ;
      RECT 0.415 17.635 0.575 17.895 ;
      RECT 0.845 17.890 1.005 18.150 ;
      RECT 0.415 18.145 0.575 18.405 ;
      RECT 0.415 17.125 0.575 17.895 ;
      RECT 0.415 18.655 0.575 18.915 ;
      RECT 0.045 18.935 0.205 19.195 ;
      RECT 0.045 19.415 0.205 19.675 ;
      RECT 0.415 19.695 0.575 19.955 ;
      RECT 0.415 18.145 0.575 18.915 ;
      RECT 0.390 19.680 0.600 20.120 ;
      RECT 0.785 15.340 0.945 18.150 ;
      RECT 0.415 15.595 0.575 16.875 ;
      RECT 0.390 17.110 0.600 17.400 ;
      RECT 0.045 14.860 0.205 19.675 ;
      RECT 0.395 16.600 0.605 16.890 ;
      RECT 0.395 18.130 0.605 18.570 ;
      RECT 1.730 14.440 1.940 14.880 ;
      RECT 1.755 16.615 1.915 16.875 ;
      RECT 1.385 16.870 1.545 17.130 ;
      RECT 1.755 17.125 1.915 17.385 ;
      RECT 1.385 14.860 1.545 17.130 ;
      RECT 1.755 15.115 1.915 16.875 ;
      RECT 1.730 17.110 1.940 17.550 ;
      RECT 1.085 20.260 1.245 20.520 ;
      RECT 1.005 20.245 1.325 20.535 ;
      RECT 0.760 15.325 0.970 15.615 ;
      RECT 1.360 15.325 1.570 15.615 ;
      RECT 1.360 15.470 1.570 15.880 ;
      RECT 0.390 15.735 0.600 16.025 ;
      RECT 1.360 15.735 1.570 16.025 ;
      RECT 1.730 16.145 1.940 16.435 ;
      RECT 1.730 16.290 1.940 16.745 ;
      RECT 0.020 16.145 0.230 16.435 ;
    LAYER Metal2 ;
      RECT -0.070 2.875 1.830 3.075 ;
      RECT 0.500 3.695 2.400 3.895 ;
      RECT 0.275 4.515 2.055 4.715 ;
      RECT 0.290 6.725 1.010 6.925 ;
      RECT 1.320 6.725 2.040 6.925 ;
      RECT 0.250 7.180 0.750 7.470 ;
      RECT 1.580 7.180 2.080 7.470 ;
      RECT 0.250 11.590 0.750 11.880 ;
      RECT 0.250 13.120 0.750 13.410 ;
      RECT 0.305 10.460 1.025 10.660 ;
      RECT 1.305 10.460 2.025 10.660 ;
      RECT 1.580 11.590 2.080 11.880 ;
      RECT 0.250 16.600 0.750 16.890 ;
      RECT 0.250 18.130 0.750 18.420 ;
      RECT 0.290 15.370 1.010 15.570 ;
      RECT 1.320 15.370 2.040 15.570 ;
      RECT 0.350 15.780 1.610 15.980 ;
      RECT -0.020 16.190 1.980 16.390 ;
    LAYER Metal3 ;
      RECT -0.070 1.735 0.130 4.350 ;
      RECT 0.545 2.830 0.745 6.970 ;
      RECT 1.585 2.830 1.785 6.970 ;
      RECT 0.400 11.590 0.600 13.410 ;
      RECT 0.400 7.180 0.600 10.705 ;
      RECT 1.730 7.180 1.930 10.705 ;
      RECT 1.065 0.970 1.265 11.115 ;
      RECT 0.400 13.120 0.600 15.615 ;
      RECT -0.070 5.560 0.130 14.880 ;
      RECT 2.200 1.735 2.400 20.535 ;
  END
END sram6t_sense_amp

END LIBRARY
