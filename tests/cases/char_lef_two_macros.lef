VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO shd_trial
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SITE CoreSite ;
END shd_trial
MACRO shd_trial_wide
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.760 BY 3.780 ;
  SITE CoreSite ;
END shd_trial_wide
END LIBRARY
