# ------------------------------------------------------------------
# agate_site.lef    placement site of the agate library
# ------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE agate_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 2.38 ;
END agate_site

END LIBRARY
