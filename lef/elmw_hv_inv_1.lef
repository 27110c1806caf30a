# elmw_hv_inv_1.lef, written by Magic's lef write through elmwatch.magic
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO elmw_hv_inv_1
  CLASS CORE ;
  FOREIGN elmw_hv_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE elmw_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.071000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 1.980 0.875 2.220 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.809200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.600 1.305 4.440 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.440 5.280 ;
        RECT 0.225 2.740 0.385 4.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 0.240 0.385 1.200 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VSS
END elmw_hv_inv_1
END LIBRARY

