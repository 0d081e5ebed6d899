VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO block_sites_under
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.790 BY 3.780 ;
  SITE CoreSite ;
END block_sites_under
END LIBRARY
