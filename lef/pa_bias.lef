VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_bias
  CLASS BLOCK ;
  FOREIGN pa_bias 0 0 ;
  ORIGIN 0 0 ;
  SIZE 384.600 BY 74.700 ;
  SYMMETRY X Y ;
  PIN VCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 32.600 4.000 42.600 ;
    END
  END VCAS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 7.000 34.300 8.000 35.300 ;
    END
  END VDDH
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 7.000 32.100 8.000 33.100 ;
    END
  END VDDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 7.000 29.900 8.000 30.900 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 19.000 0.030 132.600 27.900 ;
    LAYER Metal2 ;
      RECT 19.500 3.900 128.690 27.900 ;
    LAYER Metal3 ;
      RECT 19.500 3.900 128.690 44.100 ;
    LAYER Metal4 ;
      RECT 0.000 29.900 132.600 44.100 ;
    LAYER Metal5 ;
      RECT 0.000 0.500 384.600 74.700 ;
    LAYER TopMetal1 ;
      RECT 0.000 1.060 384.040 74.140 ;
    LAYER TopMetal2 ;
      RECT 0.000 32.600 383.000 42.600 ;
  END
END pa_bias

END LIBRARY
