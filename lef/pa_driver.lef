VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_driver
  CLASS BLOCK ;
  FOREIGN pa_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 124.920 BY 37.650 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.000 36.650 4.000 37.650 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 120.920 36.650 121.920 37.650 ;
    END
  END INN
  PIN GP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 52.010 36.650 61.460 37.650 ;
    END
  END GP
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.460 36.650 72.910 37.650 ;
    END
  END GN
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 35.225 124.890 37.650 ;
    END
  END VDDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.030 0.000 124.890 2.655 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.185 124.890 18.340 ;
      RECT 1.070 1.225 123.850 17.300 ;
      RECT 2.070 2.225 122.850 16.300 ;
      POLYGON 4.545 3.155 4.545 5.405 3.000 5.405 3.000 6.005 5.055 6.005 5.055 5.155 5.265 5.155 5.265 3.155 ;
      POLYGON 119.655 3.155 119.655 5.155 119.865 5.155 119.865 6.005 121.920 6.005 121.920 5.405 120.375 5.405 120.375 3.155 ;
      POLYGON 13.695 3.435 13.695 5.405 12.150 5.405 12.150 6.005 19.730 6.005 19.730 5.155 20.025 5.155 20.025 3.435 ;
      POLYGON 104.895 3.435 104.895 5.155 105.190 5.155 105.190 6.005 112.770 6.005 112.770 5.405 111.225 5.405 111.225 3.435 ;
      POLYGON 8.355 3.545 8.355 5.405 6.810 5.405 6.810 6.005 10.310 6.005 10.310 5.155 10.605 5.155 10.605 3.545 ;
      POLYGON 114.315 3.545 114.315 5.155 114.610 5.155 114.610 6.005 118.110 6.005 118.110 5.405 116.565 5.405 116.565 3.545 ;
      POLYGON 25.755 3.565 25.755 5.405 22.870 5.405 22.870 7.360 51.170 7.360 51.170 5.155 51.465 5.155 51.465 3.565 ;
      POLYGON 73.455 3.565 73.455 5.155 73.750 5.155 73.750 7.360 102.050 7.360 102.050 5.405 99.165 5.405 99.165 3.565 ;
      RECT 1.860 19.980 123.060 36.065 ;
      POLYGON 22.870 27.755 22.870 30.475 25.755 30.475 25.755 33.115 51.465 33.115 51.465 30.725 51.170 30.725 51.170 27.755 ;
      POLYGON 73.750 27.755 73.750 30.725 73.455 30.725 73.455 33.115 99.165 33.115 99.165 30.475 102.050 30.475 102.050 27.755 ;
      POLYGON 12.150 29.500 12.150 30.475 13.695 30.475 13.695 34.165 20.025 34.165 20.025 30.725 19.730 30.725 19.730 29.500 ;
      POLYGON 105.190 29.500 105.190 30.725 104.895 30.725 104.895 34.165 111.225 34.165 111.225 30.475 112.770 30.475 112.770 29.500 ;
      POLYGON 3.000 29.875 3.000 30.475 4.545 30.475 4.545 34.725 5.265 34.725 5.265 30.725 5.055 30.725 5.055 29.875 ;
      POLYGON 6.810 29.875 6.810 30.475 8.355 30.475 8.355 33.935 10.605 33.935 10.605 30.725 10.310 30.725 10.310 29.875 ;
      POLYGON 114.610 29.875 114.610 30.725 114.315 30.725 114.315 33.935 116.565 33.935 116.565 30.475 118.110 30.475 118.110 29.875 ;
      POLYGON 119.865 29.875 119.865 30.725 119.655 30.725 119.655 34.725 120.375 34.725 120.375 30.475 121.920 30.475 121.920 29.875 ;
    LAYER Metal2 ;
      POLYGON 0.030 0.000 0.030 2.655 1.070 2.655 1.070 35.225 0.030 35.225 0.030 37.650 124.890 37.650 124.890 35.225 123.850 35.225 123.850 2.655 124.890 2.655 124.890 0.000 ;
      RECT 3.000 5.405 4.000 30.475 ;
      RECT 120.920 5.405 121.920 30.475 ;
    LAYER Metal3 ;
      RECT 4.500 0.000 51.510 2.655 ;
      RECT 73.410 0.000 120.420 2.655 ;
      POLYGON 3.000 5.405 3.000 36.410 4.240 36.410 4.240 37.650 51.770 37.650 51.770 36.410 61.460 36.410 61.460 7.960 52.010 7.960 52.010 35.225 4.000 35.225 4.000 5.405 ;
      POLYGON 6.810 5.405 6.810 7.960 5.810 7.960 5.810 27.155 6.810 27.155 6.810 30.475 7.810 30.475 7.810 5.405 ;
      POLYGON 12.150 5.405 12.150 7.960 11.150 7.960 11.150 27.155 12.150 27.155 12.150 30.475 13.150 30.475 13.150 5.405 ;
      POLYGON 22.870 5.405 22.870 7.960 20.570 7.960 20.570 27.155 22.870 27.155 22.870 30.475 25.210 30.475 25.210 5.405 ;
      POLYGON 120.920 5.405 120.920 35.225 72.910 35.225 72.910 7.960 63.460 7.960 63.460 36.410 73.150 36.410 73.150 37.650 120.680 37.650 120.680 36.410 121.920 36.410 121.920 5.405 ;
      POLYGON 99.710 5.405 99.710 30.475 102.050 30.475 102.050 27.155 104.350 27.155 104.350 7.960 102.050 7.960 102.050 5.405 ;
      POLYGON 111.770 5.405 111.770 30.475 112.770 30.475 112.770 27.155 113.770 27.155 113.770 7.960 112.770 7.960 112.770 5.405 ;
      POLYGON 117.110 5.405 117.110 30.475 118.110 30.475 118.110 27.155 119.110 27.155 119.110 7.960 118.110 7.960 118.110 5.405 ;
    LAYER Metal4 ;
      RECT 4.500 0.000 51.510 2.655 ;
      RECT 73.410 0.000 120.420 2.655 ;
      RECT 4.500 35.225 51.510 37.650 ;
      RECT 73.410 35.225 120.420 37.650 ;
    LAYER Metal5 ;
      RECT 4.500 0.000 51.510 2.655 ;
      RECT 73.410 0.000 120.420 2.655 ;
      RECT 4.500 35.225 51.510 37.650 ;
      RECT 73.410 35.225 120.420 37.650 ;
  END
END pa_driver

END LIBRARY
