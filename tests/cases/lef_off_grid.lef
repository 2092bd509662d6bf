VERSION 5.7 ;
MACRO cell_off
  CLASS CORE ;
  FOREIGN cell_off ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.100 1.000 0.270 1.500 ;
    END
  END CLK
END cell_off
END LIBRARY
