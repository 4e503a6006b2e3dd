VERSION 5.7 ;
MACRO demo
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 20.000 BY 10.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 2.000 0.000 4.000 2.000 ;
    END
  END VDD
  PIN OUTP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 19.000 4.000 20.000 5.200 ;
    END
  END OUTP
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 20.000 10.000 ;
  END
END demo
END LIBRARY
