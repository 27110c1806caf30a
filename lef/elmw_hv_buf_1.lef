# elmw_hv_buf_1.lef, written by Magic's lef write through elmwatch.magic
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO elmw_hv_buf_1
  CLASS CORE ;
  FOREIGN elmw_hv_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE elmw_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.828000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 1.980 1.345 2.220 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.809200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.965 0.600 2.265 4.440 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 2.400 5.280 ;
        RECT 1.135 2.740 1.295 4.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 0.240 1.295 1.200 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.275 1.760 0.435 4.440 ;
        RECT 0.275 1.600 1.760 1.760 ;
        RECT 0.275 0.600 0.435 1.600 ;
  END
END elmw_hv_buf_1
END LIBRARY

