VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_switch
  CLASS BLOCK ;
  FOREIGN pa_switch 0 0 ;
  ORIGIN 0 0 ;
  SIZE 98.400 BY 45.560 ;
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
        RECT 0.000 39.110 1.000 40.310 ;
      LAYER Metal2 ;
        RECT 97.400 39.110 98.400 40.310 ;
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
        RECT 1.070 21.780 1.440 23.780 ;
    END
  END VDDD
  OBS
    LAYER Metal1 ;
      POLYGON 0.030 0.030 0.030 22.780 0.850 22.780 0.850 21.560 1.660 21.560 1.660 22.780 24.615 22.780 24.615 0.030 ;
      RECT 24.615 0.030 49.200 45.530 ;
      RECT 49.200 0.030 98.370 45.530 ;
      POLYGON 0.030 22.780 0.030 45.530 24.615 45.530 24.615 22.780 1.660 22.780 1.660 24.000 0.850 24.000 0.850 22.780 ;
    LAYER Metal2 ;
      POLYGON 3.580 3.400 3.580 12.160 0.000 12.160 0.000 18.160 3.430 18.160 3.430 21.160 3.730 21.160 3.730 18.160 4.635 18.160 4.635 28.160 3.900 28.160 3.900 29.160 4.315 29.160 4.315 38.920 4.400 38.920 4.400 42.160 25.570 42.160 25.570 39.160 25.655 39.160 25.655 29.400 25.385 29.400 25.385 28.160 25.335 28.160 25.335 18.160 26.240 18.160 26.240 21.160 26.540 21.160 26.540 18.160 27.445 18.160 27.445 28.160 27.395 28.160 27.395 29.400 27.125 29.400 27.125 39.160 27.210 39.160 27.210 42.160 48.380 42.160 48.380 38.920 48.465 38.920 48.465 29.160 49.935 29.160 49.935 38.920 50.020 38.920 50.020 42.160 71.190 42.160 71.190 39.160 71.275 39.160 71.275 29.400 71.005 29.400 71.005 28.160 70.955 28.160 70.955 18.160 71.860 18.160 71.860 21.160 72.160 21.160 72.160 18.160 73.065 18.160 73.065 28.160 73.015 28.160 73.015 29.400 72.745 29.400 72.745 39.160 72.830 39.160 72.830 42.160 94.000 42.160 94.000 38.920 94.085 38.920 94.085 29.160 94.500 29.160 94.500 28.160 93.765 28.160 93.765 18.160 94.670 18.160 94.670 21.160 94.970 21.160 94.970 18.160 98.400 18.160 98.400 12.160 94.820 12.160 94.820 3.400 ;
      RECT 1.240 39.110 3.150 40.310 ;
      RECT 95.250 39.110 97.160 40.310 ;
    LAYER Metal3 ;
      POLYGON 41.140 1.240 41.140 12.160 3.580 12.160 3.580 18.160 94.820 18.160 94.820 12.160 57.260 12.160 57.260 1.240 49.700 1.240 49.700 12.160 48.700 12.160 48.700 1.240 ;
      RECT 4.400 39.160 25.570 42.160 ;
      RECT 27.210 39.160 48.380 42.160 ;
      RECT 50.020 39.160 71.190 42.160 ;
      RECT 72.830 39.160 94.000 42.160 ;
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
      RECT 4.400 32.160 94.000 42.160 ;
  END
END pa_switch

END LIBRARY
