VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_driver
  CLASS BLOCK ;
  FOREIGN pa_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 123.820 BY 37.595 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.000 36.595 4.000 37.595 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 119.820 36.595 120.820 37.595 ;
    END
  END INN
  PIN GP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.490 36.595 60.910 37.595 ;
    END
  END GP
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.910 36.595 72.330 37.595 ;
    END
  END GN
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 35.150 123.790 37.595 ;
    END
  END VDDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 0.000 123.790 2.625 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.155 123.790 18.110 ;
      RECT 1.070 1.195 122.750 17.070 ;
      RECT 2.070 2.195 121.750 16.070 ;
      POLYGON 4.545 3.125 4.545 5.375 3.000 5.375 3.000 5.975 5.055 5.975 5.055 5.125 5.265 5.125 5.265 3.125 ;
      POLYGON 118.555 3.125 118.555 5.125 118.765 5.125 118.765 5.975 120.820 5.975 120.820 5.375 119.275 5.375 119.275 3.125 ;
      POLYGON 13.695 3.405 13.695 5.375 12.150 5.375 12.150 5.975 19.730 5.975 19.730 5.125 20.025 5.125 20.025 3.405 ;
      POLYGON 103.795 3.405 103.795 5.125 104.090 5.125 104.090 5.975 111.670 5.975 111.670 5.375 110.125 5.375 110.125 3.405 ;
      POLYGON 8.355 3.515 8.355 5.375 6.810 5.375 6.810 5.975 10.310 5.975 10.310 5.125 10.605 5.125 10.605 3.515 ;
      POLYGON 113.215 3.515 113.215 5.125 113.510 5.125 113.510 5.975 117.010 5.975 117.010 5.375 115.465 5.375 115.465 3.515 ;
      POLYGON 25.745 3.575 25.745 5.375 22.865 5.375 22.865 7.235 50.650 7.235 50.650 5.125 50.945 5.125 50.945 3.575 ;
      POLYGON 72.875 3.575 72.875 5.125 73.170 5.125 73.170 7.235 100.955 7.235 100.955 5.375 98.075 5.375 98.075 3.575 ;
      RECT 1.860 19.750 121.960 35.990 ;
      POLYGON 22.865 27.590 22.865 30.400 25.745 30.400 25.745 33.160 50.945 33.160 50.945 30.650 50.650 30.650 50.650 27.590 ;
      POLYGON 73.170 27.590 73.170 30.650 72.875 30.650 72.875 33.160 98.075 33.160 98.075 30.400 100.955 30.400 100.955 27.590 ;
      POLYGON 12.150 29.425 12.150 30.400 13.695 30.400 13.695 34.090 20.025 34.090 20.025 30.650 19.730 30.650 19.730 29.425 ;
      POLYGON 104.090 29.425 104.090 30.650 103.795 30.650 103.795 34.090 110.125 34.090 110.125 30.400 111.670 30.400 111.670 29.425 ;
      POLYGON 3.000 29.800 3.000 30.400 4.545 30.400 4.545 34.650 5.265 34.650 5.265 30.650 5.055 30.650 5.055 29.800 ;
      POLYGON 6.810 29.800 6.810 30.400 8.355 30.400 8.355 33.860 10.605 33.860 10.605 30.650 10.310 30.650 10.310 29.800 ;
      POLYGON 113.510 29.800 113.510 30.650 113.215 30.650 113.215 33.860 115.465 33.860 115.465 30.400 117.010 30.400 117.010 29.800 ;
      POLYGON 118.765 29.800 118.765 30.650 118.555 30.650 118.555 34.650 119.275 34.650 119.275 30.400 120.820 30.400 120.820 29.800 ;
    LAYER Metal2 ;
      POLYGON 0.030 0.000 0.030 2.625 1.070 2.625 1.070 35.150 0.030 35.150 0.030 37.595 123.790 37.595 123.790 35.150 122.750 35.150 122.750 2.625 123.790 2.625 123.790 0.000 ;
      RECT 3.000 5.375 4.000 30.400 ;
      RECT 119.820 5.375 120.820 30.400 ;
    LAYER Metal3 ;
      RECT 4.500 0.000 50.990 2.625 ;
      RECT 72.830 0.000 119.320 2.625 ;
      POLYGON 3.000 5.375 3.000 36.355 4.240 36.355 4.240 37.595 51.250 37.595 51.250 36.355 60.910 36.355 60.910 7.835 51.490 7.835 51.490 35.150 4.000 35.150 4.000 5.375 ;
      POLYGON 6.810 5.375 6.810 7.835 5.810 7.835 5.810 26.990 6.810 26.990 6.810 30.400 7.810 30.400 7.810 5.375 ;
      POLYGON 12.150 5.375 12.150 7.835 11.150 7.835 11.150 26.990 12.150 26.990 12.150 30.400 13.150 30.400 13.150 5.375 ;
      POLYGON 22.865 5.375 22.865 7.835 20.570 7.835 20.570 26.990 22.865 26.990 22.865 30.400 25.200 30.400 25.200 5.375 ;
      POLYGON 119.820 5.375 119.820 35.150 72.330 35.150 72.330 7.835 62.910 7.835 62.910 36.355 72.570 36.355 72.570 37.595 119.580 37.595 119.580 36.355 120.820 36.355 120.820 5.375 ;
      POLYGON 98.620 5.375 98.620 30.400 100.955 30.400 100.955 26.990 103.250 26.990 103.250 7.835 100.955 7.835 100.955 5.375 ;
      POLYGON 110.670 5.375 110.670 30.400 111.670 30.400 111.670 26.990 112.670 26.990 112.670 7.835 111.670 7.835 111.670 5.375 ;
      POLYGON 116.010 5.375 116.010 30.400 117.010 30.400 117.010 26.990 118.010 26.990 118.010 7.835 117.010 7.835 117.010 5.375 ;
    LAYER Metal4 ;
      RECT 4.500 0.000 50.990 2.625 ;
      RECT 72.830 0.000 119.320 2.625 ;
      RECT 4.500 35.150 50.990 37.595 ;
      RECT 72.830 35.150 119.320 37.595 ;
    LAYER Metal5 ;
      RECT 4.500 0.000 50.990 2.625 ;
      RECT 72.830 0.000 119.320 2.625 ;
      RECT 4.500 35.150 50.990 37.595 ;
      RECT 72.830 35.150 119.320 37.595 ;
  END
END pa_driver

END LIBRARY
