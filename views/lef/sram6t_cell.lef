VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram6t_cell
  CLASS BLOCK ;
  ORIGIN 0.175 0.180 ;
  FOREIGN sram6t_cell -0.175 -0.180 ;
  SIZE 2.680 BY 2.945 ;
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
        RECT 2.170 0.000 2.330 2.375 ;
    END
  END BLB
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 0.140 2.505 0.340 ;
    END
  END WL
  PIN VDD_CELL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 2.275 2.505 2.475 ;
    END
  END VDD_CELL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 0.550 2.505 0.750 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.465 0.550 0.725 0.710 ;
      RECT 0.465 1.785 0.725 1.945 ;
      RECT 0.515 0.550 0.675 1.945 ;
      RECT 1.605 0.550 1.865 0.710 ;
      RECT 1.605 1.785 1.865 1.945 ;
      RECT 1.655 0.550 1.815 1.945 ;
      RECT 0.925 0.935 1.865 1.095 ;
      RECT 0.465 1.415 1.405 1.575 ;
      RECT 1.020 -0.080 1.310 0.755 ;
      RECT 1.020 1.785 1.310 2.480 ;
      RECT 0.340 0.135 0.770 0.345 ;
      RECT 1.560 0.135 1.990 0.345 ;
  END
END sram6t_cell

END LIBRARY
