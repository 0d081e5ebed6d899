VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO block_sites_no_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END block_sites_no_size
END LIBRARY
