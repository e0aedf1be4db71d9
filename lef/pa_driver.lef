VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_driver
  CLASS BLOCK ;
  FOREIGN pa_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 81.020 BY 48.005 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.000 47.005 4.000 48.005 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 77.020 47.005 78.020 48.005 ;
    END
  END INN
  PIN GP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.615 47.005 39.510 48.005 ;
    END
  END GP
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.510 47.005 51.405 48.005 ;
    END
  END GN
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 45.520 80.990 48.005 ;
    END
  END VDDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 0.000 80.990 2.785 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.315 80.990 21.905 ;
      RECT 1.070 1.355 79.950 20.865 ;
      RECT 2.070 2.355 78.950 19.865 ;
      POLYGON 12.675 3.285 12.675 8.705 11.130 8.705 11.130 9.305 14.630 9.305 14.630 8.455 14.925 8.455 14.925 3.285 ;
      POLYGON 66.095 3.285 66.095 8.455 66.390 8.455 66.390 9.305 69.890 9.305 69.890 8.705 68.345 8.705 68.345 3.285 ;
      POLYGON 20.700 3.925 20.700 8.705 17.795 8.705 17.795 10.505 28.775 10.505 28.775 8.455 29.070 8.455 29.070 3.925 ;
      POLYGON 51.950 3.925 51.950 8.455 52.245 8.455 52.245 10.505 63.225 10.505 63.225 8.705 60.320 8.705 60.320 3.925 ;
      POLYGON 8.355 5.245 8.355 8.705 6.810 8.705 6.810 9.305 9.290 9.305 9.290 8.455 9.585 8.455 9.585 5.245 ;
      POLYGON 71.435 5.245 71.435 8.455 71.730 8.455 71.730 9.305 74.210 9.305 74.210 8.705 72.665 8.705 72.665 5.245 ;
      POLYGON 4.545 6.455 4.545 8.705 3.000 8.705 3.000 9.305 5.055 9.305 5.055 8.455 5.265 8.455 5.265 6.455 ;
      POLYGON 75.755 6.455 75.755 8.455 75.965 8.455 75.965 9.305 78.020 9.305 78.020 8.705 76.475 8.705 76.475 6.455 ;
      RECT 1.860 23.545 79.160 46.360 ;
      POLYGON 17.795 31.520 17.795 34.440 20.700 34.440 20.700 42.620 29.070 42.620 29.070 34.690 28.775 34.690 28.775 31.520 ;
      POLYGON 52.245 31.520 52.245 34.690 51.950 34.690 51.950 42.620 60.320 42.620 60.320 34.440 63.225 34.440 63.225 31.520 ;
      POLYGON 11.130 33.450 11.130 34.440 12.675 34.440 12.675 45.020 14.925 45.020 14.925 34.690 14.630 34.690 14.630 33.450 ;
      POLYGON 66.390 33.450 66.390 34.690 66.095 34.690 66.095 45.020 68.345 45.020 68.345 34.440 69.890 34.440 69.890 33.450 ;
      POLYGON 3.000 33.840 3.000 34.440 4.545 34.440 4.545 38.690 5.265 38.690 5.265 34.690 5.055 34.690 5.055 33.840 ;
      POLYGON 6.810 33.840 6.810 34.440 8.355 34.440 8.355 41.120 9.585 41.120 9.585 34.690 9.290 34.690 9.290 33.840 ;
      POLYGON 71.730 33.840 71.730 34.690 71.435 34.690 71.435 41.120 72.665 41.120 72.665 34.440 74.210 34.440 74.210 33.840 ;
      POLYGON 75.965 33.840 75.965 34.690 75.755 34.690 75.755 38.690 76.475 38.690 76.475 34.440 78.020 34.440 78.020 33.840 ;
    LAYER Metal2 ;
      POLYGON 0.030 0.000 0.030 2.785 1.070 2.785 1.070 45.520 0.030 45.520 0.030 48.005 80.990 48.005 80.990 45.520 79.950 45.520 79.950 2.785 80.990 2.785 80.990 0.000 ;
      RECT 3.000 8.705 4.000 34.440 ;
      RECT 77.020 8.705 78.020 34.440 ;
    LAYER Metal3 ;
      POLYGON 4.500 0.000 4.500 2.585 4.260 2.585 4.260 6.745 4.500 6.745 4.500 7.925 4.770 7.925 4.770 12.105 5.810 12.105 5.810 29.920 4.770 29.920 4.770 35.220 4.000 35.220 4.000 8.705 3.000 8.705 3.000 46.765 4.240 46.765 4.240 48.005 29.375 48.005 29.375 46.765 39.510 46.765 39.510 11.105 28.845 11.105 28.845 7.925 29.115 7.925 29.115 4.215 29.355 4.215 29.355 2.585 29.115 2.585 29.115 0.000 ;
      POLYGON 51.905 0.000 51.905 2.585 51.665 2.585 51.665 4.215 51.905 4.215 51.905 7.925 52.175 7.925 52.175 11.105 41.510 11.105 41.510 46.765 51.645 46.765 51.645 48.005 76.780 48.005 76.780 46.765 78.020 46.765 78.020 8.705 77.020 8.705 77.020 35.220 76.250 35.220 76.250 29.920 75.210 29.920 75.210 12.105 76.250 12.105 76.250 7.925 76.520 7.925 76.520 6.745 76.760 6.745 76.760 2.585 76.520 2.585 76.520 0.000 ;
    LAYER Metal4 ;
      POLYGON 4.500 0.000 4.500 2.585 4.260 2.585 4.260 6.745 4.500 6.745 4.500 7.925 4.770 7.925 4.770 12.105 5.810 12.105 5.810 29.920 4.770 29.920 4.770 35.220 4.500 35.220 4.500 38.400 4.260 38.400 4.260 45.720 4.500 45.720 4.500 48.005 29.115 48.005 29.115 45.720 29.355 45.720 29.355 42.330 29.115 42.330 29.115 35.220 28.845 35.220 28.845 30.920 39.510 30.920 39.510 11.105 28.845 11.105 28.845 7.925 29.115 7.925 29.115 4.215 29.355 4.215 29.355 2.585 29.115 2.585 29.115 0.000 ;
      POLYGON 51.905 0.000 51.905 2.585 51.665 2.585 51.665 4.215 51.905 4.215 51.905 7.925 52.175 7.925 52.175 11.105 41.510 11.105 41.510 30.920 52.175 30.920 52.175 35.220 51.905 35.220 51.905 42.330 51.665 42.330 51.665 45.720 51.905 45.720 51.905 48.005 76.520 48.005 76.520 45.720 76.760 45.720 76.760 38.400 76.520 38.400 76.520 35.220 76.250 35.220 76.250 29.920 75.210 29.920 75.210 12.105 76.250 12.105 76.250 7.925 76.520 7.925 76.520 6.745 76.760 6.745 76.760 2.585 76.520 2.585 76.520 0.000 ;
    LAYER Metal5 ;
      RECT 4.500 0.000 29.115 2.785 ;
      RECT 51.905 0.000 76.520 2.785 ;
      RECT 4.500 45.520 29.115 48.005 ;
      RECT 51.905 45.520 76.520 48.005 ;
  END
END pa_driver

END LIBRARY
