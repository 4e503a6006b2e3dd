VERSION 5.7 ;
MACRO furdrv
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 400.000 BY 250.000 ;
  PIN INP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 210.000 0.000 211.200 1.200 ;
    END
  END INP
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 140.000 1.200 141.200 ;
    END
  END TRIM0
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 100.000 0.000 104.000 2.000 ;
    END
  END VDD
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 400.000 250.000 ;
  END
END furdrv
END LIBRARY
