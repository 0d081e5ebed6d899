VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO shd_trial
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.360 BY 3.780 ;
  SITE CoreSite ;
END shd_trial
END LIBRARY
