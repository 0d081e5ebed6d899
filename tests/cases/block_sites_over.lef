VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO block_sites_over
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.810 BY 3.780 ;
  SITE CoreSite ;
END block_sites_over
END LIBRARY
