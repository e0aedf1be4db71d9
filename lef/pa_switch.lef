VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_switch
  CLASS BLOCK ;
  FOREIGN pa_switch 0 0 ;
  ORIGIN 0 0 ;
  SIZE 97.000 BY 50.520 ;
  SYMMETRY X Y ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 35.020 97.000 39.020 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 41.020 97.000 45.020 ;
    END
  END OUTN
  PIN GP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.080 0.000 48.000 1.000 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.000 0.000 56.920 1.000 ;
    END
  END GN
  PIN VCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 45.320 1.000 47.120 ;
      LAYER Metal3 ;
        RECT 0.000 45.320 1.000 47.120 ;
      LAYER Metal2 ;
        RECT 96.000 45.320 97.000 47.120 ;
      LAYER Metal3 ;
        RECT 96.000 45.320 97.000 47.120 ;
    END
  END VCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 3.580 12.520 93.420 18.520 ;
    END
  END VSS
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.070 24.260 1.440 26.260 ;
    END
  END VDDD
  OBS
    LAYER Metal1 ;
      POLYGON 0.030 0.030 0.030 25.260 0.850 25.260 0.850 24.040 1.660 24.040 1.660 25.260 48.500 25.260 48.500 0.030 ;
      RECT 48.500 0.030 96.970 50.490 ;
      POLYGON 0.030 25.260 0.030 50.490 48.500 50.490 48.500 25.260 1.660 25.260 1.660 26.480 0.850 26.480 0.850 25.260 ;
    LAYER Metal2 ;
      POLYGON 3.580 3.400 3.580 12.520 0.000 12.520 0.000 18.520 3.430 18.520 3.430 21.520 3.730 21.520 3.730 20.520 4.460 20.520 4.460 26.280 4.730 26.280 4.730 28.520 4.410 28.520 4.410 29.520 5.800 29.520 5.800 31.520 6.215 31.520 6.215 39.780 6.630 39.780 6.630 42.020 4.400 42.020 4.400 45.320 1.240 45.320 1.240 47.120 95.760 47.120 95.760 45.320 92.600 45.320 92.600 42.020 90.370 42.020 90.370 39.780 90.785 39.780 90.785 31.520 91.200 31.520 91.200 29.520 92.590 29.520 92.590 28.520 92.270 28.520 92.270 26.280 92.540 26.280 92.540 20.520 93.270 20.520 93.270 21.520 93.570 21.520 93.570 18.520 97.000 18.520 97.000 12.520 93.420 12.520 93.420 3.400 ;
    LAYER Metal3 ;
      POLYGON 40.080 1.240 40.080 12.520 3.580 12.520 3.580 18.520 93.420 18.520 93.420 12.520 56.920 12.520 56.920 1.240 49.000 1.240 49.000 12.520 48.000 12.520 48.000 1.240 ;
      POLYGON 4.400 42.020 4.400 45.320 1.240 45.320 1.240 47.120 95.760 47.120 95.760 45.320 92.600 45.320 92.600 42.020 71.780 42.020 71.780 45.320 70.140 45.320 70.140 42.020 49.320 42.020 49.320 45.320 47.680 45.320 47.680 42.020 26.860 42.020 26.860 45.320 25.220 45.320 25.220 42.020 ;
    LAYER Metal4 ;
      RECT 3.580 12.520 93.420 18.520 ;
      RECT 4.400 42.020 25.220 45.020 ;
      RECT 26.860 42.020 47.680 45.020 ;
      RECT 49.320 42.020 70.140 45.020 ;
      RECT 71.780 42.020 92.600 45.020 ;
    LAYER Metal5 ;
      RECT 3.580 12.520 93.420 18.520 ;
      RECT 4.400 42.020 25.220 45.020 ;
      RECT 26.860 42.020 47.680 45.020 ;
      RECT 49.320 42.020 70.140 45.020 ;
      RECT 71.780 42.020 92.600 45.020 ;
    LAYER TopMetal1 ;
      RECT 4.400 35.020 92.600 47.120 ;
  END
END pa_switch

END LIBRARY
