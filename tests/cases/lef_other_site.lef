VERSION 5.7 ;
MACRO cell_hs
  CLASS CORE ;
  FOREIGN cell_hs ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.340 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithdll ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.100 1.000 0.270 1.500 ;
    END
  END CLK
END cell_hs
END LIBRARY
