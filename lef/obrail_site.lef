VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE obrail_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 7.560 ;
END obrail_site

END LIBRARY
