VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO shd_tbuf_leg
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 7.200 BY 3.780 ;
  SITE CoreSite ;
END shd_tbuf_leg
END LIBRARY
