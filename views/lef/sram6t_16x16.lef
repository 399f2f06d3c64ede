VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram6t_16x16
  CLASS BLOCK ;
  ORIGIN 8.255 23.750 ;
  FOREIGN sram6t_16x16 -8.255 -23.750 ;
  SIZE 55.260 BY 70.675 ;
  SYMMETRY X Y ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -8.210 -23.750 -8.010 -23.350 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.800 -23.750 -7.600 -23.350 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -8.210 46.525 -8.010 46.925 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.800 46.525 -7.600 46.925 ;
    END
  END A3
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.310 46.525 1.510 46.925 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.500 46.525 3.700 46.925 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.670 46.525 6.870 46.925 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.860 46.525 9.060 46.925 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.030 46.525 12.230 46.925 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.220 46.525 14.420 46.925 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.390 46.525 17.590 46.925 ;
    END
  END D6
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.580 46.525 19.780 46.925 ;
    END
  END D7
  PIN D8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.750 46.525 22.950 46.925 ;
    END
  END D8
  PIN D9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.940 46.525 25.140 46.925 ;
    END
  END D9
  PIN D10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.110 46.525 28.310 46.925 ;
    END
  END D10
  PIN D11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.300 46.525 30.500 46.925 ;
    END
  END D11
  PIN D12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.470 46.525 33.670 46.925 ;
    END
  END D12
  PIN D13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.660 46.525 35.860 46.925 ;
    END
  END D13
  PIN D14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.830 46.525 39.030 46.925 ;
    END
  END D14
  PIN D15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.020 46.525 41.220 46.925 ;
    END
  END D15
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.400 -23.750 0.600 -23.350 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.410 -23.750 4.610 -23.350 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.760 -23.750 5.960 -23.350 ;
    END
  END Q2
  PIN Q3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.770 -23.750 9.970 -23.350 ;
    END
  END Q3
  PIN Q4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.120 -23.750 11.320 -23.350 ;
    END
  END Q4
  PIN Q5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.130 -23.750 15.330 -23.350 ;
    END
  END Q5
  PIN Q6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.480 -23.750 16.680 -23.350 ;
    END
  END Q6
  PIN Q7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.490 -23.750 20.690 -23.350 ;
    END
  END Q7
  PIN Q8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 21.840 -23.750 22.040 -23.350 ;
    END
  END Q8
  PIN Q9
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 25.850 -23.750 26.050 -23.350 ;
    END
  END Q9
  PIN Q10
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.200 -23.750 27.400 -23.350 ;
    END
  END Q10
  PIN Q11
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 31.210 -23.750 31.410 -23.350 ;
    END
  END Q11
  PIN Q12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.560 -23.750 32.760 -23.350 ;
    END
  END Q12
  PIN Q13
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.570 -23.750 36.770 -23.350 ;
    END
  END Q13
  PIN Q14
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.920 -23.750 38.120 -23.350 ;
    END
  END Q14
  PIN Q15
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.930 -23.750 42.130 -23.350 ;
    END
  END Q15
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.605 38.450 47.005 38.650 ;
        RECT 46.605 -8.965 47.005 -8.765 ;
    END
  END PRE_N
  PIN WLEN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -6.570 46.525 -6.370 46.925 ;
    END
  END WLEN
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.605 46.620 47.005 46.820 ;
    END
  END WE
  PIN SAE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.605 -11.580 47.005 -11.380 ;
    END
  END SAE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 45.305 -23.750 45.905 46.925 ;
    END
  END VDD
  PIN VDD_CELL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 43.305 -23.750 43.905 46.925 ;
    END
  END VDD_CELL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 44.305 -23.750 44.905 46.925 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -8.255 -23.750 47.005 46.925 ;
    LAYER Metal2 ;
      RECT -8.255 -23.750 47.005 -11.790 ;
      RECT -8.255 -11.790 46.395 -11.580 ;
      RECT -8.255 -11.580 46.605 -11.380 ;
      RECT -8.255 -11.380 46.395 -11.170 ;
      RECT -8.255 -11.170 47.005 -9.175 ;
      RECT -8.255 -9.175 46.395 -8.965 ;
      RECT -8.255 -8.965 46.605 -8.765 ;
      RECT -8.255 -8.765 46.395 -8.555 ;
      RECT -8.255 -8.555 47.005 38.240 ;
      RECT -8.255 38.240 46.395 38.450 ;
      RECT -8.255 38.450 46.605 38.650 ;
      RECT -8.255 38.650 46.395 38.860 ;
      RECT -8.255 38.860 47.005 46.410 ;
      RECT -8.255 46.410 46.395 46.620 ;
      RECT -8.255 46.620 46.605 46.820 ;
      RECT -8.255 46.820 46.395 46.925 ;
    LAYER Metal3 ;
      RECT -8.255 -23.140 43.095 46.315 ;
      RECT -8.210 -23.350 -8.010 -23.140 ;
      RECT -8.210 46.315 -8.010 46.525 ;
      RECT -7.800 -23.350 -7.600 -23.140 ;
      RECT -7.800 46.315 -7.600 46.525 ;
      RECT -7.390 -23.750 0.190 -23.140 ;
      RECT -7.390 46.315 -6.780 46.925 ;
      RECT -6.570 46.315 -6.370 46.525 ;
      RECT -6.160 46.315 1.100 46.925 ;
      RECT 0.400 -23.350 0.600 -23.140 ;
      RECT 0.810 -23.750 4.200 -23.140 ;
      RECT 1.310 46.315 1.510 46.525 ;
      RECT 1.720 46.315 3.290 46.925 ;
      RECT 3.500 46.315 3.700 46.525 ;
      RECT 3.910 46.315 6.460 46.925 ;
      RECT 4.410 -23.350 4.610 -23.140 ;
      RECT 4.820 -23.750 5.550 -23.140 ;
      RECT 5.760 -23.350 5.960 -23.140 ;
      RECT 6.170 -23.750 9.560 -23.140 ;
      RECT 6.670 46.315 6.870 46.525 ;
      RECT 7.080 46.315 8.650 46.925 ;
      RECT 8.860 46.315 9.060 46.525 ;
      RECT 9.270 46.315 11.820 46.925 ;
      RECT 9.770 -23.350 9.970 -23.140 ;
      RECT 10.180 -23.750 10.910 -23.140 ;
      RECT 11.120 -23.350 11.320 -23.140 ;
      RECT 11.530 -23.750 14.920 -23.140 ;
      RECT 12.030 46.315 12.230 46.525 ;
      RECT 12.440 46.315 14.010 46.925 ;
      RECT 14.220 46.315 14.420 46.525 ;
      RECT 14.630 46.315 17.180 46.925 ;
      RECT 15.130 -23.350 15.330 -23.140 ;
      RECT 15.540 -23.750 16.270 -23.140 ;
      RECT 16.480 -23.350 16.680 -23.140 ;
      RECT 16.890 -23.750 20.280 -23.140 ;
      RECT 17.390 46.315 17.590 46.525 ;
      RECT 17.800 46.315 19.370 46.925 ;
      RECT 19.580 46.315 19.780 46.525 ;
      RECT 19.990 46.315 22.540 46.925 ;
      RECT 20.490 -23.350 20.690 -23.140 ;
      RECT 20.900 -23.750 21.630 -23.140 ;
      RECT 21.840 -23.350 22.040 -23.140 ;
      RECT 22.250 -23.750 25.640 -23.140 ;
      RECT 22.750 46.315 22.950 46.525 ;
      RECT 23.160 46.315 24.730 46.925 ;
      RECT 24.940 46.315 25.140 46.525 ;
      RECT 25.350 46.315 27.900 46.925 ;
      RECT 25.850 -23.350 26.050 -23.140 ;
      RECT 26.260 -23.750 26.990 -23.140 ;
      RECT 27.200 -23.350 27.400 -23.140 ;
      RECT 27.610 -23.750 31.000 -23.140 ;
      RECT 28.110 46.315 28.310 46.525 ;
      RECT 28.520 46.315 30.090 46.925 ;
      RECT 30.300 46.315 30.500 46.525 ;
      RECT 30.710 46.315 33.260 46.925 ;
      RECT 31.210 -23.350 31.410 -23.140 ;
      RECT 31.620 -23.750 32.350 -23.140 ;
      RECT 32.560 -23.350 32.760 -23.140 ;
      RECT 32.970 -23.750 36.360 -23.140 ;
      RECT 33.470 46.315 33.670 46.525 ;
      RECT 33.880 46.315 35.450 46.925 ;
      RECT 35.660 46.315 35.860 46.525 ;
      RECT 36.070 46.315 38.620 46.925 ;
      RECT 36.570 -23.350 36.770 -23.140 ;
      RECT 36.980 -23.750 37.710 -23.140 ;
      RECT 37.920 -23.350 38.120 -23.140 ;
      RECT 38.330 -23.750 41.720 -23.140 ;
      RECT 38.830 46.315 39.030 46.525 ;
      RECT 39.240 46.315 40.810 46.925 ;
      RECT 41.020 46.315 41.220 46.525 ;
      RECT 41.430 46.315 43.095 46.925 ;
      RECT 41.930 -23.350 42.130 -23.140 ;
      RECT 42.340 -23.750 43.095 -23.140 ;
      RECT 46.115 -23.750 47.005 46.925 ;
  END
END sram6t_16x16

END LIBRARY
