VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_switch
  CLASS BLOCK ;
  FOREIGN pa_switch 0 0 ;
  ORIGIN 0 0 ;
  SIZE 98.400 BY 47.690 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 32.190 98.400 36.190 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 38.190 98.400 42.190 ;
    END
  END OUTN
  PIN GP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.110 0.000 48.700 1.000 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.700 0.000 57.290 1.000 ;
    END
  END GN
  PIN VCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 42.490 1.000 44.290 ;
      LAYER Metal3 ;
        RECT 0.000 42.490 1.000 44.290 ;
      LAYER Metal2 ;
        RECT 97.400 42.490 98.400 44.290 ;
      LAYER Metal3 ;
        RECT 97.400 42.490 98.400 44.290 ;
    END
  END VCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 3.580 12.190 94.820 18.190 ;
    END
  END VSS
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.070 22.845 1.440 24.845 ;
    END
  END VDDD
  OBS
    LAYER Metal1 ;
      POLYGON 0.030 0.030 0.030 23.845 0.850 23.845 0.850 22.625 1.660 22.625 1.660 23.845 24.615 23.845 24.615 0.030 ;
      RECT 24.615 0.030 49.200 47.660 ;
      RECT 49.200 0.030 98.370 47.660 ;
      POLYGON 0.030 23.845 0.030 47.660 24.615 47.660 24.615 23.845 1.660 23.845 1.660 25.065 0.850 25.065 0.850 23.845 ;
    LAYER Metal2 ;
      POLYGON 3.580 3.400 3.580 12.190 0.000 12.190 0.000 18.190 3.430 18.190 3.430 21.190 3.730 21.190 3.730 20.190 4.635 20.190 4.635 25.950 4.905 25.950 4.905 28.190 3.900 28.190 3.900 31.190 4.315 31.190 4.315 36.950 4.730 36.950 4.730 39.190 4.400 39.190 4.400 42.490 1.240 42.490 1.240 44.290 97.160 44.290 97.160 42.490 94.000 42.490 94.000 39.190 93.670 39.190 93.670 36.950 94.085 36.950 94.085 31.190 94.500 31.190 94.500 28.190 93.495 28.190 93.495 25.950 93.765 25.950 93.765 20.190 94.670 20.190 94.670 21.190 94.970 21.190 94.970 18.190 98.400 18.190 98.400 12.190 94.820 12.190 94.820 3.400 ;
    LAYER Metal3 ;
      POLYGON 41.110 1.240 41.110 12.190 3.580 12.190 3.580 18.190 94.820 18.190 94.820 12.190 57.290 12.190 57.290 1.240 49.700 1.240 49.700 12.190 48.700 12.190 48.700 1.240 ;
      POLYGON 4.400 39.190 4.400 42.490 1.240 42.490 1.240 44.290 97.160 44.290 97.160 42.490 94.000 42.490 94.000 39.190 72.830 39.190 72.830 42.490 71.190 42.490 71.190 39.190 50.020 39.190 50.020 42.490 48.380 42.490 48.380 39.190 27.210 39.190 27.210 42.490 25.570 42.490 25.570 39.190 ;
    LAYER Metal4 ;
      RECT 3.580 12.190 94.820 18.190 ;
      RECT 4.400 39.190 25.570 42.190 ;
      RECT 27.210 39.190 48.380 42.190 ;
      RECT 50.020 39.190 71.190 42.190 ;
      RECT 72.830 39.190 94.000 42.190 ;
    LAYER Metal5 ;
      RECT 3.580 12.190 94.820 18.190 ;
      RECT 4.400 39.190 25.570 42.190 ;
      RECT 27.210 39.190 48.380 42.190 ;
      RECT 50.020 39.190 71.190 42.190 ;
      RECT 72.830 39.190 94.000 42.190 ;
    LAYER TopMetal1 ;
      RECT 4.400 32.190 94.000 44.290 ;
  END
END pa_switch

END LIBRARY
