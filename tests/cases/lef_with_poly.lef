VERSION 5.7 ;
MACRO shd_case
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER GatPoly ;
        RECT 0.560 0.360 0.690 3.480 ;
      LAYER Metal1 ;
        RECT 0.120 1.870 0.840 2.030 ;
    END
  END A
  OBS
      LAYER GatPoly ;
        RECT 0.100 0.100 0.200 0.200 ;
      LAYER Metal1 ;
        RECT 0.300 0.300 0.500 0.500 ;
  END
END shd_case
END LIBRARY
