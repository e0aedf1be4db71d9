VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_switch
  CLASS BLOCK ;
  FOREIGN pa_switch 0 0 ;
  ORIGIN 0 0 ;
  SIZE 97.000 BY 50.430 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 34.930 97.000 38.930 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 40.930 97.000 44.930 ;
    END
  END OUTN
  PIN GP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.170 0.000 48.000 1.000 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.000 0.000 56.830 1.000 ;
    END
  END GN
  PIN VCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 45.230 1.000 47.030 ;
      LAYER Metal3 ;
        RECT 0.000 45.230 1.000 47.030 ;
      LAYER Metal2 ;
        RECT 96.000 45.230 97.000 47.030 ;
      LAYER Metal3 ;
        RECT 96.000 45.230 97.000 47.030 ;
    END
  END VCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 3.580 12.430 93.420 18.430 ;
    END
  END VSS
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.070 24.215 1.440 26.215 ;
    END
  END VDDD
  OBS
    LAYER Metal1 ;
      POLYGON 0.030 0.030 0.030 25.215 0.850 25.215 0.850 23.995 1.660 23.995 1.660 25.215 48.500 25.215 48.500 0.030 ;
      RECT 48.500 0.030 96.970 50.400 ;
      POLYGON 0.030 25.215 0.030 50.400 48.500 50.400 48.500 25.215 1.660 25.215 1.660 26.435 0.850 26.435 0.850 25.215 ;
    LAYER Metal2 ;
      POLYGON 3.580 3.400 3.580 12.430 0.000 12.430 0.000 18.430 3.430 18.430 3.430 21.430 3.730 21.430 3.730 20.430 4.460 20.430 4.460 26.190 4.730 26.190 4.730 28.430 4.410 28.430 4.410 29.430 5.800 29.430 5.800 31.430 6.215 31.430 6.215 39.690 6.630 39.690 6.630 41.930 4.400 41.930 4.400 45.230 1.240 45.230 1.240 47.030 95.760 47.030 95.760 45.230 92.600 45.230 92.600 41.930 90.370 41.930 90.370 39.690 90.785 39.690 90.785 31.430 91.200 31.430 91.200 29.430 92.590 29.430 92.590 28.430 92.270 28.430 92.270 26.190 92.540 26.190 92.540 20.430 93.270 20.430 93.270 21.430 93.570 21.430 93.570 18.430 97.000 18.430 97.000 12.430 93.420 12.430 93.420 3.400 ;
    LAYER Metal3 ;
      POLYGON 40.170 1.240 40.170 12.430 3.580 12.430 3.580 18.430 93.420 18.430 93.420 12.430 56.830 12.430 56.830 1.240 49.000 1.240 49.000 12.430 48.000 12.430 48.000 1.240 ;
      POLYGON 4.400 41.930 4.400 45.230 1.240 45.230 1.240 47.030 95.760 47.030 95.760 45.230 92.600 45.230 92.600 41.930 71.780 41.930 71.780 45.230 70.140 45.230 70.140 41.930 49.320 41.930 49.320 45.230 47.680 45.230 47.680 41.930 26.860 41.930 26.860 45.230 25.220 45.230 25.220 41.930 ;
    LAYER Metal4 ;
      RECT 3.580 12.430 93.420 18.430 ;
      RECT 4.400 41.930 25.220 44.930 ;
      RECT 26.860 41.930 47.680 44.930 ;
      RECT 49.320 41.930 70.140 44.930 ;
      RECT 71.780 41.930 92.600 44.930 ;
    LAYER Metal5 ;
      RECT 3.580 12.430 93.420 18.430 ;
      RECT 4.400 41.930 25.220 44.930 ;
      RECT 26.860 41.930 47.680 44.930 ;
      RECT 49.320 41.930 70.140 44.930 ;
      RECT 71.780 41.930 92.600 44.930 ;
    LAYER TopMetal1 ;
      RECT 4.400 34.930 92.600 47.030 ;
  END
END pa_switch

END LIBRARY
