VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_switch
  CLASS BLOCK ;
  FOREIGN pa_switch 0 0 ;
  ORIGIN 0 0 ;
  SIZE 98.400 BY 47.660 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 32.160 98.400 36.160 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 38.160 98.400 42.160 ;
    END
  END OUTN
  PIN GP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.140 0.000 48.700 1.000 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.700 0.000 57.260 1.000 ;
    END
  END GN
  PIN VCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 42.460 1.000 44.260 ;
      LAYER Metal3 ;
        RECT 0.000 42.460 1.000 44.260 ;
      LAYER Metal2 ;
        RECT 97.400 42.460 98.400 44.260 ;
      LAYER Metal3 ;
        RECT 97.400 42.460 98.400 44.260 ;
    END
  END VCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 3.580 12.160 94.820 18.160 ;
    END
  END VSS
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.070 22.830 1.440 24.830 ;
    END
  END VDDD
  OBS
    LAYER Metal1 ;
      POLYGON 0.030 0.030 0.030 23.830 0.850 23.830 0.850 22.610 1.660 22.610 1.660 23.830 24.615 23.830 24.615 0.030 ;
      RECT 24.615 0.030 49.200 47.630 ;
      RECT 49.200 0.030 98.370 47.630 ;
      POLYGON 0.030 23.830 0.030 47.630 24.615 47.630 24.615 23.830 1.660 23.830 1.660 25.050 0.850 25.050 0.850 23.830 ;
    LAYER Metal2 ;
      POLYGON 3.580 3.400 3.580 12.160 0.000 12.160 0.000 18.160 3.430 18.160 3.430 21.160 3.730 21.160 3.730 20.160 4.635 20.160 4.635 25.920 4.905 25.920 4.905 28.160 3.900 28.160 3.900 31.160 4.315 31.160 4.315 36.920 4.730 36.920 4.730 39.160 4.400 39.160 4.400 42.460 1.240 42.460 1.240 44.260 97.160 44.260 97.160 42.460 94.000 42.460 94.000 39.160 93.670 39.160 93.670 36.920 94.085 36.920 94.085 31.160 94.500 31.160 94.500 28.160 93.495 28.160 93.495 25.920 93.765 25.920 93.765 20.160 94.670 20.160 94.670 21.160 94.970 21.160 94.970 18.160 98.400 18.160 98.400 12.160 94.820 12.160 94.820 3.400 ;
    LAYER Metal3 ;
      POLYGON 41.140 1.240 41.140 12.160 3.580 12.160 3.580 18.160 94.820 18.160 94.820 12.160 57.260 12.160 57.260 1.240 49.700 1.240 49.700 12.160 48.700 12.160 48.700 1.240 ;
      POLYGON 4.400 39.160 4.400 42.460 1.240 42.460 1.240 44.260 97.160 44.260 97.160 42.460 94.000 42.460 94.000 39.160 72.830 39.160 72.830 42.460 71.190 42.460 71.190 39.160 50.020 39.160 50.020 42.460 48.380 42.460 48.380 39.160 27.210 39.160 27.210 42.460 25.570 42.460 25.570 39.160 ;
    LAYER Metal4 ;
      RECT 3.580 12.160 94.820 18.160 ;
      RECT 4.400 39.160 25.570 42.160 ;
      RECT 27.210 39.160 48.380 42.160 ;
      RECT 50.020 39.160 71.190 42.160 ;
      RECT 72.830 39.160 94.000 42.160 ;
    LAYER Metal5 ;
      RECT 3.580 12.160 94.820 18.160 ;
      RECT 4.400 39.160 25.570 42.160 ;
      RECT 27.210 39.160 48.380 42.160 ;
      RECT 50.020 39.160 71.190 42.160 ;
      RECT 72.830 39.160 94.000 42.160 ;
    LAYER TopMetal1 ;
      RECT 4.400 32.160 94.000 44.260 ;
  END
END pa_switch

END LIBRARY
