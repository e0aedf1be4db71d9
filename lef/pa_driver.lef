VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_driver
  CLASS BLOCK ;
  FOREIGN pa_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 124.920 BY 37.650 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.000 36.650 4.000 37.650 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 120.920 36.650 121.920 37.650 ;
    END
  END INN
  PIN GP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 52.010 36.650 61.460 37.650 ;
    END
  END GP
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.460 36.650 72.910 37.650 ;
    END
  END GN
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 35.225 124.890 37.650 ;
    END
  END VDDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 0.000 124.890 2.655 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.185 124.890 36.065 ;
    LAYER Metal2 ;
      RECT 0.030 0.000 124.890 37.650 ;
    LAYER Metal3 ;
      RECT 3.000 0.000 121.920 37.650 ;
    LAYER Metal4 ;
      RECT 4.500 0.000 120.420 37.650 ;
    LAYER Metal5 ;
      RECT 4.500 0.000 120.420 37.650 ;
    LAYER TopMetal1 ;
      RECT 0.030 0.000 124.890 37.650 ;
  END
END pa_driver

END LIBRARY
