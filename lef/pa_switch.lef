VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_switch
  CLASS BLOCK ;
  FOREIGN pa_switch 0 0 ;
  ORIGIN 0 0 ;
  SIZE 135.320 BY 72.600 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 3.400 67.600 131.920 72.600 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 3.400 60.100 131.920 65.100 ;
    END
  END OUTN
  PIN GP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 56.320 0.000 63.880 1.000 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 71.440 0.000 79.000 1.000 ;
    END
  END GN
  PIN VCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 53.400 1.000 54.000 ;
    END
  END VCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 3.400 20.520 131.920 26.520 ;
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
      RECT 0.030 0.030 135.290 60.970 ;
    LAYER Metal2 ;
      RECT 0.000 3.400 135.320 57.600 ;
    LAYER Metal3 ;
      RECT 3.400 0.000 131.920 57.600 ;
    LAYER Metal4 ;
      RECT 3.400 20.520 131.920 57.600 ;
    LAYER Metal5 ;
      RECT 3.400 20.520 131.920 57.600 ;
    LAYER TopMetal1 ;
      RECT 3.400 20.520 131.920 72.600 ;
    LAYER TopMetal2 ;
      RECT 3.400 60.100 131.920 72.600 ;
  END
END pa_switch

END LIBRARY
