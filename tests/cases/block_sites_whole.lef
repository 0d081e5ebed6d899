VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO block_sites_whole
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.800 BY 3.780 ;
  SITE CoreSite ;
END block_sites_whole
END LIBRARY
