VERSION 5.7 ;
MACRO nosize
  CLASS BLOCK ;
  FOREIGN nosize ;
  ORIGIN 0.000 0.000 ;
  PIN A
    PORT
      LAYER Metal4 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END A
END nosize
END LIBRARY
