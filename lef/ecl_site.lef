VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ecl_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 25.20 ;
END ecl_site

END LIBRARY
