VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_switch
  CLASS BLOCK ;
  FOREIGN pa_switch 0 0 ;
  ORIGIN 0 0 ;
  SIZE 131.080 BY 69.950 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 3.400 64.950 127.680 69.950 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 3.400 57.450 127.680 62.450 ;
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
        RECT 0.000 50.750 1.000 51.350 ;
    END
  END VCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 3.400 18.400 127.680 24.400 ;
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
      RECT 0.030 0.030 131.050 58.320 ;
    LAYER Metal2 ;
      RECT 0.000 3.400 131.080 54.950 ;
    LAYER Metal3 ;
      RECT 3.400 0.000 127.680 54.950 ;
    LAYER Metal4 ;
      RECT 3.400 18.400 127.680 54.950 ;
    LAYER Metal5 ;
      RECT 3.400 18.400 127.680 54.950 ;
    LAYER TopMetal1 ;
      RECT 3.400 18.400 127.680 69.950 ;
    LAYER TopMetal2 ;
      RECT 3.400 57.450 127.680 69.950 ;
  END
END pa_switch

END LIBRARY
