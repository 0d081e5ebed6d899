VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO shd_tbuf_leg
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END shd_tbuf_leg
END LIBRARY
