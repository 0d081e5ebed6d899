VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO shd_trial
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END shd_trial
END LIBRARY
