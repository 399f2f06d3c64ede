VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram6t_precharge
  CLASS BLOCK ;
  ORIGIN 0.175 0.000 ;
  FOREIGN sram6t_precharge -0.175 0.000 ;
  SIZE 2.680 BY 3.450 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.085 1.400 1.245 1.660 ;
        RECT 0.000 1.450 1.165 1.610 ;
        RECT 0.000 0.000 0.160 3.450 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.085 1.910 1.245 2.170 ;
        RECT 1.165 1.960 2.330 2.120 ;
        RECT 2.170 0.000 2.330 3.450 ;
    END
  END BLB
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -0.175 0.450 2.505 0.650 ;
    END
  END PRE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 1.020 0.875 1.310 1.165 ;
        RECT 1.020 2.405 1.310 2.695 ;
        RECT 1.020 0.875 1.310 3.060 ;
        RECT -0.175 2.960 2.505 3.160 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 1.085 0.890 1.245 1.150 ;
      RECT 1.085 2.420 1.245 2.680 ;
      RECT 1.390 0.405 1.720 0.695 ;
      RECT 0.525 2.980 1.805 3.140 ;
      RECT 1.020 0.875 1.310 1.165 ;
      RECT 1.000 0.875 1.330 1.165 ;
      RECT 1.020 2.405 1.310 2.695 ;
      RECT 1.000 2.405 1.330 2.695 ;
      RECT 1.000 2.915 1.330 3.205 ;
  END
END sram6t_precharge

END LIBRARY
