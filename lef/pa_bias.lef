VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_bias
  CLASS BLOCK ;
  FOREIGN pa_bias 0 0 ;
  ORIGIN 0 0 ;
  SIZE 115.160 BY 116.720 ;
  SYMMETRY X Y ;
  PIN VCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 1.500 75.910 3.900 85.910 ;
    END
  END VCAS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.300 1.000 35.300 ;
    END
  END VDDH
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 32.100 1.000 33.100 ;
    END
  END VDDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 29.900 1.000 33.900 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.530 0.030 115.130 116.690 ;
    LAYER Metal2 ;
      RECT 1.500 3.900 115.160 116.690 ;
    LAYER Metal3 ;
      RECT 1.500 3.900 115.160 116.690 ;
    LAYER Metal4 ;
      RECT 0.000 29.900 115.160 116.720 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 115.160 116.720 ;
    LAYER TopMetal1 ;
      RECT 1.500 1.030 115.160 116.720 ;
    LAYER TopMetal2 ;
      RECT 1.500 0.600 115.160 116.720 ;
  END
END pa_bias

END LIBRARY
