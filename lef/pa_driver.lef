VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_driver
  CLASS BLOCK ;
  FOREIGN pa_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 81.730 BY 47.605 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.000 46.605 4.000 47.605 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 77.730 46.605 78.730 47.605 ;
    END
  END INN
  PIN GP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.085 46.605 39.865 47.605 ;
    END
  END GP
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.865 46.605 51.645 47.605 ;
    END
  END GN
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 45.160 81.700 47.605 ;
    END
  END VDDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 0.000 81.700 2.770 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.300 81.700 21.795 ;
      RECT 1.070 1.340 80.660 20.755 ;
      RECT 2.070 2.340 79.660 19.755 ;
      POLYGON 12.675 3.270 12.675 8.640 11.130 8.640 11.130 9.240 14.630 9.240 14.630 8.390 14.925 8.390 14.925 3.270 ;
      POLYGON 66.805 3.270 66.805 8.390 67.100 8.390 67.100 9.240 70.600 9.240 70.600 8.640 69.055 8.640 69.055 3.270 ;
      POLYGON 20.660 4.180 20.660 8.640 17.775 8.640 17.775 10.425 29.245 10.425 29.245 8.390 29.540 8.390 29.540 4.180 ;
      POLYGON 52.190 4.180 52.190 8.390 52.485 8.390 52.485 10.425 63.955 10.425 63.955 8.640 61.070 8.640 61.070 4.180 ;
      POLYGON 8.355 5.190 8.355 8.640 6.810 8.640 6.810 9.240 9.290 9.240 9.290 8.390 9.585 8.390 9.585 5.190 ;
      POLYGON 72.145 5.190 72.145 8.390 72.440 8.390 72.440 9.240 74.920 9.240 74.920 8.640 73.375 8.640 73.375 5.190 ;
      POLYGON 4.545 6.390 4.545 8.640 3.000 8.640 3.000 9.240 5.055 9.240 5.055 8.390 5.265 8.390 5.265 6.390 ;
      POLYGON 76.465 6.390 76.465 8.390 76.675 8.390 76.675 9.240 78.730 9.240 78.730 8.640 77.185 8.640 77.185 6.390 ;
      RECT 1.860 23.435 79.870 46.000 ;
      POLYGON 17.775 31.265 17.775 34.160 20.660 34.160 20.660 41.780 29.540 41.780 29.540 34.410 29.245 34.410 29.245 31.265 ;
      POLYGON 52.485 31.265 52.485 34.410 52.190 34.410 52.190 41.780 61.070 41.780 61.070 34.160 63.955 34.160 63.955 31.265 ;
      POLYGON 11.130 33.175 11.130 34.160 12.675 34.160 12.675 44.660 14.925 44.660 14.925 34.410 14.630 34.410 14.630 33.175 ;
      POLYGON 67.100 33.175 67.100 34.410 66.805 34.410 66.805 44.660 69.055 44.660 69.055 34.160 70.600 34.160 70.600 33.175 ;
      POLYGON 3.000 33.560 3.000 34.160 4.545 34.160 4.545 38.410 5.265 38.410 5.265 34.410 5.055 34.410 5.055 33.560 ;
      POLYGON 6.810 33.560 6.810 34.160 8.355 34.160 8.355 40.810 9.585 40.810 9.585 34.410 9.290 34.410 9.290 33.560 ;
      POLYGON 72.440 33.560 72.440 34.410 72.145 34.410 72.145 40.810 73.375 40.810 73.375 34.160 74.920 34.160 74.920 33.560 ;
      POLYGON 76.675 33.560 76.675 34.410 76.465 34.410 76.465 38.410 77.185 38.410 77.185 34.160 78.730 34.160 78.730 33.560 ;
    LAYER Metal2 ;
      POLYGON 0.030 0.000 0.030 2.770 1.070 2.770 1.070 45.160 0.030 45.160 0.030 47.605 81.700 47.605 81.700 45.160 80.660 45.160 80.660 2.770 81.700 2.770 81.700 0.000 ;
      RECT 3.000 8.640 4.000 34.160 ;
      RECT 77.730 8.640 78.730 34.160 ;
    LAYER Metal3 ;
      POLYGON 4.500 0.000 4.500 2.570 4.260 2.570 4.260 6.680 4.500 6.680 4.500 7.860 4.770 7.860 4.770 12.025 5.810 12.025 5.810 29.665 4.770 29.665 4.770 34.940 4.000 34.940 4.000 8.640 3.000 8.640 3.000 46.365 4.240 46.365 4.240 47.605 29.845 47.605 29.845 46.365 39.865 46.365 39.865 11.025 29.825 11.025 29.825 8.100 29.585 8.100 29.585 4.710 29.315 4.710 29.315 2.770 29.585 2.770 29.585 0.000 ;
      POLYGON 52.145 0.000 52.145 2.770 52.415 2.770 52.415 4.710 52.145 4.710 52.145 8.100 51.905 8.100 51.905 11.025 41.865 11.025 41.865 46.365 51.885 46.365 51.885 47.605 77.490 47.605 77.490 46.365 78.730 46.365 78.730 8.640 77.730 8.640 77.730 34.940 76.960 34.940 76.960 29.665 75.920 29.665 75.920 12.025 76.960 12.025 76.960 7.860 77.230 7.860 77.230 6.680 77.470 6.680 77.470 2.570 77.230 2.570 77.230 0.000 ;
    LAYER Metal4 ;
      POLYGON 4.500 0.000 4.500 2.570 4.260 2.570 4.260 6.680 4.500 6.680 4.500 7.860 4.770 7.860 4.770 12.025 5.810 12.025 5.810 29.665 4.770 29.665 4.770 34.940 4.500 34.940 4.500 38.120 4.260 38.120 4.260 45.360 4.500 45.360 4.500 47.605 29.585 47.605 29.585 45.160 29.315 45.160 29.315 41.250 29.585 41.250 29.585 34.700 29.825 34.700 29.825 30.665 39.865 30.665 39.865 11.025 29.825 11.025 29.825 8.100 29.585 8.100 29.585 4.710 29.315 4.710 29.315 2.770 29.585 2.770 29.585 0.000 ;
      POLYGON 52.145 0.000 52.145 2.770 52.415 2.770 52.415 4.710 52.145 4.710 52.145 8.100 51.905 8.100 51.905 11.025 41.865 11.025 41.865 30.665 51.905 30.665 51.905 34.700 52.145 34.700 52.145 41.250 52.415 41.250 52.415 45.160 52.145 45.160 52.145 47.605 77.230 47.605 77.230 45.360 77.470 45.360 77.470 38.120 77.230 38.120 77.230 34.940 76.960 34.940 76.960 29.665 75.920 29.665 75.920 12.025 76.960 12.025 76.960 7.860 77.230 7.860 77.230 6.680 77.470 6.680 77.470 2.570 77.230 2.570 77.230 0.000 ;
    LAYER Metal5 ;
      RECT 4.500 0.000 29.585 2.770 ;
      RECT 52.145 0.000 77.230 2.770 ;
      RECT 4.500 45.160 29.585 47.605 ;
      RECT 52.145 45.160 77.230 47.605 ;
  END
END pa_driver

END LIBRARY
