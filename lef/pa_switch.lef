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
      POLYGON 0.030 0.030 0.030 3.838 0.850 3.838 0.850 2.850 1.660 2.850 1.660 3.838 4.256 3.838 4.256 0.030 ;
      RECT 4.256 0.030 8.483 7.647 ;
      RECT 8.483 0.030 16.937 15.265 ;
      RECT 16.937 0.030 33.845 30.500 ;
      RECT 33.845 0.030 67.660 60.970 ;
      RECT 67.660 0.030 135.290 60.970 ;
      POLYGON 0.030 3.838 0.030 7.647 4.256 7.647 4.256 3.838 1.660 3.838 1.660 5.290 0.850 5.290 0.850 3.838 ;
      RECT 0.030 7.647 8.483 15.265 ;
      RECT 0.030 15.265 16.937 30.500 ;
      RECT 0.030 30.500 33.845 60.970 ;
    LAYER Metal2 ;
      RECT 3.400 3.400 131.920 10.960 ;
      RECT 3.400 11.960 131.920 19.520 ;
      POLYGON 0.000 20.520 0.000 26.520 7.910 26.520 7.910 34.150 8.210 34.150 8.210 26.520 9.115 26.520 9.115 41.650 8.790 41.650 8.790 42.650 8.795 42.650 8.795 53.150 9.625 53.150 9.625 54.600 9.620 54.600 9.620 57.600 30.140 57.600 30.140 54.600 30.135 54.600 30.135 43.150 29.455 43.150 29.455 41.150 29.815 41.150 29.815 26.520 30.720 26.520 30.720 34.150 31.020 34.150 31.020 26.520 40.040 26.520 40.040 34.150 40.340 34.150 40.340 26.520 41.245 26.520 41.245 41.650 40.920 41.650 40.920 42.650 40.925 42.650 40.925 53.150 41.755 53.150 41.755 54.600 41.750 54.600 41.750 57.600 62.270 57.600 62.270 54.600 62.265 54.600 62.265 43.150 61.585 43.150 61.585 41.150 61.945 41.150 61.945 26.520 62.850 26.520 62.850 34.150 63.150 34.150 63.150 26.520 72.170 26.520 72.170 34.150 72.470 34.150 72.470 26.520 73.375 26.520 73.375 41.650 73.050 41.650 73.050 42.650 73.055 42.650 73.055 53.150 73.885 53.150 73.885 54.600 73.880 54.600 73.880 57.600 94.400 57.600 94.400 54.600 94.395 54.600 94.395 43.150 93.715 43.150 93.715 41.150 94.075 41.150 94.075 26.520 94.980 26.520 94.980 34.150 95.280 34.150 95.280 26.520 104.300 26.520 104.300 34.150 104.600 34.150 104.600 26.520 105.505 26.520 105.505 41.650 105.180 41.650 105.180 42.650 105.185 42.650 105.185 53.150 106.015 53.150 106.015 54.600 106.010 54.600 106.010 57.600 126.530 57.600 126.530 54.600 126.525 54.600 126.525 43.150 125.845 43.150 125.845 41.150 126.205 41.150 126.205 26.520 127.110 26.520 127.110 34.150 127.410 34.150 127.410 26.520 135.320 26.520 135.320 20.520 ;
      RECT 1.240 53.400 4.400 54.000 ;
    LAYER Metal3 ;
      RECT 56.320 1.240 63.880 19.520 ;
      RECT 71.440 1.240 79.000 19.520 ;
      RECT 3.400 20.520 131.920 26.520 ;
      RECT 9.620 54.600 30.140 57.600 ;
      RECT 41.750 54.600 62.270 57.600 ;
      RECT 73.880 54.600 94.400 57.600 ;
      RECT 106.010 54.600 126.530 57.600 ;
    LAYER Metal4 ;
      RECT 3.400 20.520 131.920 26.520 ;
      RECT 9.620 54.600 30.140 57.600 ;
      RECT 41.750 54.600 62.270 57.600 ;
      RECT 73.880 54.600 94.400 57.600 ;
      RECT 106.010 54.600 126.530 57.600 ;
    LAYER Metal5 ;
      RECT 3.400 20.520 131.920 26.520 ;
      RECT 9.620 54.600 30.140 57.600 ;
      RECT 41.750 54.600 62.270 57.600 ;
      RECT 73.880 54.600 94.400 57.600 ;
      RECT 106.010 54.600 126.530 57.600 ;
    LAYER TopMetal1 ;
      POLYGON 9.620 54.600 9.620 57.600 11.465 57.600 11.465 72.600 27.465 72.600 27.465 57.600 30.140 57.600 30.140 54.600 ;
      POLYGON 41.750 54.600 41.750 57.600 43.595 57.600 43.595 72.600 59.595 72.600 59.595 57.600 62.270 57.600 62.270 54.600 ;
      POLYGON 73.880 54.600 73.880 57.600 75.725 57.600 75.725 72.600 91.725 72.600 91.725 57.600 94.400 57.600 94.400 54.600 ;
      POLYGON 106.010 54.600 106.010 57.600 107.855 57.600 107.855 72.600 123.855 72.600 123.855 57.600 126.530 57.600 126.530 54.600 ;
  END
END pa_switch

END LIBRARY
