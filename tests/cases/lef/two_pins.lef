VERSION 5.7 ;
  BUSBITCHARS "[]" ;
# two macros, one with pins split over layers
MACRO spare
  CLASS BLOCK ;
  SIZE 1.000 BY 1.000 ;
END spare
MACRO twopins
  CLASS BLOCK ;
  FOREIGN twopins ;
  ORIGIN 1.000 2.000 ;
  SIZE 4.500 BY 3.250 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT -1.000 -2.000 0.500 1.250 ;
      LAYER TopMetal1 ;
        RECT MASK 1 0.000 0.000 3.500 1.000 ;
    END
  END VDD
  PIN D[0]
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 3.000 -2.000 2.000 -1.000 ;
    END
  END D[0]
  OBS
      LAYER Metal4 ;
        RECT 0.000 0.000 1.000 1.000 ;
  END
END twopins
END LIBRARY
