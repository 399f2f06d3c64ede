VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram6t_cell
  CLASS BLOCK ;
  ORIGIN 0.175 0.180 ;
  FOREIGN sram6t_cell -0.175 -0.180 ;
  SIZE 2.730 BY 2.945 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.160 2.375 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.220 0.000 2.380 2.375 ;
    END
  END BLB
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 0.140 2.555 0.340 ;
    END
  END WL
  PIN VDD_CELL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 2.275 2.555 2.475 ;
    END
  END VDD_CELL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 0.550 2.555 0.750 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.520 0.550 0.780 0.710 ;
      RECT 0.490 1.785 0.750 1.945 ;
      RECT 0.540 0.550 0.730 1.945 ;
      RECT 1.600 0.550 1.860 0.710 ;
      RECT 1.630 1.785 1.890 1.945 ;
      RECT 1.650 0.550 1.840 1.945 ;
      RECT 0.950 0.935 1.860 1.095 ;
      RECT 0.520 1.415 1.430 1.575 ;
      RECT 1.045 -0.080 1.335 0.755 ;
      RECT 1.045 1.785 1.335 2.480 ;
      RECT 0.340 0.135 0.770 0.345 ;
      RECT 1.610 0.135 2.040 0.345 ;
  END
END sram6t_cell

END LIBRARY
