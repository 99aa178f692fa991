VERSION 5.7 ;
MACRO shortrect
  CLASS BLOCK ;
  SIZE 2.000 BY 2.000 ;
  PIN A
    PORT
      LAYER Metal4 ;
        RECT 0.000 0.000 1.000 ;
    END
  END A
END shortrect
END LIBRARY
