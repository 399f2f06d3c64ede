VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram6t_write_driver
  CLASS BLOCK ;
  ORIGIN 0.175 0.000 ;
  FOREIGN sram6t_write_driver -0.175 0.000 ;
  SIZE 2.680 BY 5.475 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 2.780 0.665 3.040 ;
        RECT 0.000 2.830 0.585 2.990 ;
        RECT 0.000 0.000 0.160 5.475 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.505 4.590 0.665 4.850 ;
        RECT 0.585 4.640 2.330 4.800 ;
        RECT 2.170 0.000 2.330 5.475 ;
    END
  END BLB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.265 1.285 1.555 1.575 ;
        RECT 1.265 3.925 1.555 4.215 ;
        RECT 1.310 1.430 1.510 5.475 ;
    END
  END D
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 5.170 2.505 5.370 ;
    END
  END WE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 0.360 2.505 0.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.440 3.670 0.730 3.960 ;
        RECT 0.440 2.400 0.730 3.815 ;
        RECT -0.175 2.300 2.505 2.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.425 0.330 0.585 0.590 ;
      RECT 0.425 0.840 0.585 1.100 ;
      RECT 0.425 1.760 0.585 2.020 ;
      RECT 0.425 2.270 0.585 2.530 ;
      RECT 0.425 0.970 0.585 1.890 ;
      RECT 1.245 1.285 1.575 1.575 ;
      RECT 1.320 0.380 1.580 0.540 ;
      RECT 1.320 2.320 1.580 2.480 ;
      RECT 0.340 0.315 0.670 0.605 ;
      RECT 1.285 0.315 1.615 0.605 ;
      RECT 0.340 2.255 0.670 2.545 ;
      RECT 1.285 2.255 1.615 2.545 ;
      RECT 0.905 3.430 1.065 3.690 ;
      RECT 0.505 3.685 0.665 3.945 ;
      RECT 0.905 3.940 1.065 4.200 ;
      RECT 0.420 5.125 0.750 5.415 ;
      RECT 0.905 1.350 1.065 3.560 ;
      RECT 0.425 1.350 1.065 1.510 ;
      RECT 0.985 3.990 1.410 4.150 ;
      RECT 1.245 3.925 1.575 4.215 ;
      RECT 0.480 3.595 0.690 4.035 ;
    LAYER Metal2 ;
      RECT 1.265 1.175 1.555 1.685 ;
      RECT 1.265 1.285 1.555 1.575 ;
      RECT 1.265 3.815 1.555 4.325 ;
      RECT 1.265 3.925 1.555 4.215 ;
  END
END sram6t_write_driver

END LIBRARY
