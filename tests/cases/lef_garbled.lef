VERSION 5.7 ;
MACRO shd_case
  PIN A
    PORT
      LAYER GatPoly ;
        RECT 0.560 0.360 0.690
        0.2 0.3 ;
    END
  END A
END shd_case
