VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_switch
  CLASS BLOCK ;
  FOREIGN pa_switch 0 0 ;
  ORIGIN 0 0 ;
  SIZE 131.080 BY 63.350 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 3.400 60.350 127.680 63.350 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 3.400 54.850 127.680 57.850 ;
    END
  END OUTN
  PIN GP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.790 0.000 62.290 1.000 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 68.790 0.000 75.290 1.000 ;
    END
  END GN
  PIN VCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 49.150 1.000 49.750 ;
    END
  END VCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 3.400 18.600 127.680 22.600 ;
    END
  END VSS
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.070 3.070 1.440 5.070 ;
    END
  END VDDD
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.030 131.050 55.720 ;
    LAYER Metal2 ;
      RECT 0.000 3.400 131.080 52.350 ;
    LAYER Metal3 ;
      RECT 3.400 0.000 127.680 52.350 ;
    LAYER Metal4 ;
      RECT 3.400 18.400 127.680 52.350 ;
    LAYER Metal5 ;
      RECT 3.400 18.400 127.680 52.350 ;
    LAYER TopMetal1 ;
      RECT 3.400 18.400 127.680 63.350 ;
    LAYER TopMetal2 ;
      RECT 3.400 54.850 127.680 63.350 ;
  END
END pa_switch

END LIBRARY
