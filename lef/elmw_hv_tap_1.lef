# elmw_hv_tap_1.lef, written by Magic's lef write through elmwatch.magic
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO elmw_hv_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN elmw_hv_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE elmw_hv_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.960 5.280 ;
        RECT 0.175 2.740 0.335 4.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.240 0.335 1.460 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VSS
END elmw_hv_tap_1
END LIBRARY

