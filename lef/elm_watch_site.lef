# elm_watch_site.lef, written by elmwatch.site from elmwatch/template.py
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE elmw_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END elmw_hv_site

END LIBRARY
