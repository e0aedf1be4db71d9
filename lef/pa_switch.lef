VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_switch
  CLASS BLOCK ;
  FOREIGN pa_switch 0 0 ;
  ORIGIN 0 0 ;
  SIZE 98.400 BY 47.640 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 32.140 98.400 36.140 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 38.140 98.400 42.140 ;
    END
  END OUTN
  PIN GP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.160 0.000 48.700 1.000 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.700 0.000 57.240 1.000 ;
    END
  END GN
  PIN VCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 42.440 1.000 44.240 ;
      LAYER Metal3 ;
        RECT 0.000 42.440 1.000 44.240 ;
      LAYER Metal2 ;
        RECT 97.400 42.440 98.400 44.240 ;
      LAYER Metal3 ;
        RECT 97.400 42.440 98.400 44.240 ;
    END
  END VCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 3.580 12.140 94.820 18.140 ;
    END
  END VSS
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.070 22.820 1.440 24.820 ;
    END
  END VDDD
  OBS
    LAYER Metal1 ;
      POLYGON 0.030 0.030 0.030 23.820 0.850 23.820 0.850 22.600 1.660 22.600 1.660 23.820 24.615 23.820 24.615 0.030 ;
      RECT 24.615 0.030 49.200 47.610 ;
      RECT 49.200 0.030 98.370 47.610 ;
      POLYGON 0.030 23.820 0.030 47.610 24.615 47.610 24.615 23.820 1.660 23.820 1.660 25.040 0.850 25.040 0.850 23.820 ;
    LAYER Metal2 ;
      POLYGON 3.580 3.400 3.580 12.140 0.000 12.140 0.000 18.140 3.430 18.140 3.430 21.140 3.730 21.140 3.730 20.140 4.635 20.140 4.635 25.900 4.905 25.900 4.905 28.140 3.900 28.140 3.900 31.140 4.315 31.140 4.315 36.900 4.730 36.900 4.730 39.140 4.400 39.140 4.400 42.440 1.240 42.440 1.240 44.240 97.160 44.240 97.160 42.440 94.000 42.440 94.000 39.140 93.670 39.140 93.670 36.900 94.085 36.900 94.085 31.140 94.500 31.140 94.500 28.140 93.495 28.140 93.495 25.900 93.765 25.900 93.765 20.140 94.670 20.140 94.670 21.140 94.970 21.140 94.970 18.140 98.400 18.140 98.400 12.140 94.820 12.140 94.820 3.400 ;
    LAYER Metal3 ;
      POLYGON 41.160 1.240 41.160 12.140 3.580 12.140 3.580 18.140 94.820 18.140 94.820 12.140 57.240 12.140 57.240 1.240 49.700 1.240 49.700 12.140 48.700 12.140 48.700 1.240 ;
      POLYGON 4.400 39.140 4.400 42.440 1.240 42.440 1.240 44.240 97.160 44.240 97.160 42.440 94.000 42.440 94.000 39.140 72.830 39.140 72.830 42.440 71.190 42.440 71.190 39.140 50.020 39.140 50.020 42.440 48.380 42.440 48.380 39.140 27.210 39.140 27.210 42.440 25.570 42.440 25.570 39.140 ;
    LAYER Metal4 ;
      RECT 3.580 12.140 94.820 18.140 ;
      RECT 4.400 39.140 25.570 42.140 ;
      RECT 27.210 39.140 48.380 42.140 ;
      RECT 50.020 39.140 71.190 42.140 ;
      RECT 72.830 39.140 94.000 42.140 ;
    LAYER Metal5 ;
      RECT 3.580 12.140 94.820 18.140 ;
      RECT 4.400 39.140 25.570 42.140 ;
      RECT 27.210 39.140 48.380 42.140 ;
      RECT 50.020 39.140 71.190 42.140 ;
      RECT 72.830 39.140 94.000 42.140 ;
    LAYER TopMetal1 ;
      RECT 4.400 32.140 94.000 44.240 ;
  END
END pa_switch

END LIBRARY
