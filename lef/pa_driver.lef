VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_driver
  CLASS BLOCK ;
  FOREIGN pa_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 78.180 BY 47.310 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.000 46.310 4.000 47.310 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 74.180 46.310 75.180 47.310 ;
    END
  END INN
  PIN GP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.610 46.310 38.090 47.310 ;
    END
  END GP
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.090 46.310 49.570 47.310 ;
    END
  END GN
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 44.850 78.150 47.310 ;
    END
  END VDDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 0.000 78.150 2.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.195 78.150 21.340 ;
      RECT 1.070 1.235 77.110 20.300 ;
      RECT 2.070 2.235 76.110 19.300 ;
      POLYGON 20.715 3.165 20.715 8.585 17.800 8.585 17.800 10.395 27.770 10.395 27.770 8.335 28.065 8.335 28.065 3.165 ;
      POLYGON 50.115 3.165 50.115 8.335 50.410 8.335 50.410 10.395 60.380 10.395 60.380 8.585 57.465 8.585 57.465 3.165 ;
      POLYGON 12.675 3.175 12.675 8.585 11.130 8.585 11.130 9.185 14.630 9.185 14.630 8.335 14.925 8.335 14.925 3.175 ;
      POLYGON 63.255 3.175 63.255 8.335 63.550 8.335 63.550 9.185 67.050 9.185 67.050 8.585 65.505 8.585 65.505 3.175 ;
      POLYGON 8.355 5.125 8.355 8.585 6.810 8.585 6.810 9.185 9.290 9.185 9.290 8.335 9.585 8.335 9.585 5.125 ;
      POLYGON 68.595 5.125 68.595 8.335 68.890 8.335 68.890 9.185 71.370 9.185 71.370 8.585 69.825 8.585 69.825 5.125 ;
      POLYGON 4.545 6.335 4.545 8.585 3.000 8.585 3.000 9.185 5.055 9.185 5.055 8.335 5.265 8.335 5.265 6.335 ;
      POLYGON 72.915 6.335 72.915 8.335 73.125 8.335 73.125 9.185 75.180 9.185 75.180 8.585 73.635 8.585 73.635 6.335 ;
      RECT 1.860 22.980 76.320 45.690 ;
      POLYGON 17.800 30.855 17.800 33.780 20.715 33.780 20.715 43.070 28.065 43.070 28.065 34.030 27.770 34.030 27.770 30.855 ;
      POLYGON 50.410 30.855 50.410 34.030 50.115 34.030 50.115 43.070 57.465 43.070 57.465 33.780 60.380 33.780 60.380 30.855 ;
      POLYGON 11.130 32.790 11.130 33.780 12.675 33.780 12.675 44.350 14.925 44.350 14.925 34.030 14.630 34.030 14.630 32.790 ;
      POLYGON 63.550 32.790 63.550 34.030 63.255 34.030 63.255 44.350 65.505 44.350 65.505 33.780 67.050 33.780 67.050 32.790 ;
      POLYGON 3.000 33.180 3.000 33.780 4.545 33.780 4.545 38.030 5.265 38.030 5.265 34.030 5.055 34.030 5.055 33.180 ;
      POLYGON 6.810 33.180 6.810 33.780 8.355 33.780 8.355 40.450 9.585 40.450 9.585 34.030 9.290 34.030 9.290 33.180 ;
      POLYGON 68.890 33.180 68.890 34.030 68.595 34.030 68.595 40.450 69.825 40.450 69.825 33.780 71.370 33.780 71.370 33.180 ;
      POLYGON 73.125 33.180 73.125 34.030 72.915 34.030 72.915 38.030 73.635 38.030 73.635 33.780 75.180 33.780 75.180 33.180 ;
    LAYER Metal2 ;
      POLYGON 0.030 0.000 0.030 2.665 1.070 2.665 1.070 44.850 0.030 44.850 0.030 47.310 78.150 47.310 78.150 44.850 77.110 44.850 77.110 2.665 78.150 2.665 78.150 0.000 ;
      RECT 3.000 8.585 4.000 33.780 ;
      RECT 74.180 8.585 75.180 33.780 ;
    LAYER Metal3 ;
      POLYGON 4.500 0.000 4.500 2.465 4.260 2.465 4.260 6.625 4.500 6.625 4.500 7.805 4.770 7.805 4.770 11.995 5.810 11.995 5.810 29.255 4.770 29.255 4.770 34.560 4.000 34.560 4.000 8.585 3.000 8.585 3.000 46.070 4.240 46.070 4.240 47.310 28.370 47.310 28.370 46.070 38.090 46.070 38.090 10.995 27.840 10.995 27.840 7.805 28.110 7.805 28.110 3.455 28.350 3.455 28.350 2.465 28.110 2.465 28.110 0.000 ;
      POLYGON 50.070 0.000 50.070 2.465 49.830 2.465 49.830 3.455 50.070 3.455 50.070 7.805 50.340 7.805 50.340 10.995 40.090 10.995 40.090 46.070 49.810 46.070 49.810 47.310 73.940 47.310 73.940 46.070 75.180 46.070 75.180 8.585 74.180 8.585 74.180 34.560 73.410 34.560 73.410 29.255 72.370 29.255 72.370 11.995 73.410 11.995 73.410 7.805 73.680 7.805 73.680 6.625 73.920 6.625 73.920 2.465 73.680 2.465 73.680 0.000 ;
    LAYER Metal4 ;
      POLYGON 4.500 0.000 4.500 2.465 4.260 2.465 4.260 6.625 4.500 6.625 4.500 7.805 4.770 7.805 4.770 11.995 5.810 11.995 5.810 29.255 4.770 29.255 4.770 34.560 4.500 34.560 4.500 37.740 4.260 37.740 4.260 45.050 4.500 45.050 4.500 47.310 28.110 47.310 28.110 45.050 28.350 45.050 28.350 42.780 28.110 42.780 28.110 34.560 27.840 34.560 27.840 30.255 38.090 30.255 38.090 10.995 27.840 10.995 27.840 7.805 28.110 7.805 28.110 3.455 28.350 3.455 28.350 2.465 28.110 2.465 28.110 0.000 ;
      POLYGON 50.070 0.000 50.070 2.465 49.830 2.465 49.830 3.455 50.070 3.455 50.070 7.805 50.340 7.805 50.340 10.995 40.090 10.995 40.090 30.255 50.340 30.255 50.340 34.560 50.070 34.560 50.070 42.780 49.830 42.780 49.830 45.050 50.070 45.050 50.070 47.310 73.680 47.310 73.680 45.050 73.920 45.050 73.920 37.740 73.680 37.740 73.680 34.560 73.410 34.560 73.410 29.255 72.370 29.255 72.370 11.995 73.410 11.995 73.410 7.805 73.680 7.805 73.680 6.625 73.920 6.625 73.920 2.465 73.680 2.465 73.680 0.000 ;
    LAYER Metal5 ;
      RECT 4.500 0.000 28.110 2.665 ;
      RECT 50.070 0.000 73.680 2.665 ;
      RECT 4.500 44.850 28.110 47.310 ;
      RECT 50.070 44.850 73.680 47.310 ;
  END
END pa_driver

END LIBRARY
