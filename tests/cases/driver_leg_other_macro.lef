VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO shd_tbuf3
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 25.440 BY 3.780 ;
  SITE CoreSite ;
END shd_tbuf3
END LIBRARY
