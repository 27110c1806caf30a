# elmw_hv_tie_1.lef, written by Magic's lef write through elmwatch.magic
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO elmw_hv_tie_1
  CLASS CORE ;
  FOREIGN elmw_hv_tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE elmw_hv_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.225000 ;
    ANTENNADIFFAREA 0.340000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 1.800 0.385 4.440 ;
        RECT 0.225 1.560 0.875 1.800 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.450000 ;
    ANTENNADIFFAREA 0.170000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.565 2.400 1.305 2.640 ;
        RECT 1.055 0.600 1.305 2.400 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.440 5.280 ;
        RECT 1.055 3.480 1.215 4.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 0.240 0.385 1.060 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VSS
END elmw_hv_tie_1
END LIBRARY

