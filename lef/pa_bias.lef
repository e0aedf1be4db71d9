VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_bias
  CLASS BLOCK ;
  FOREIGN pa_bias 0 0 ;
  ORIGIN 0 0 ;
  SIZE 330.780 BY 97.610 ;
  SYMMETRY X Y ;
  PIN VCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 1.500 69.150 3.900 79.150 ;
    END
  END VCAS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 39.890 1.000 40.890 ;
    END
  END VDDH
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 37.690 1.000 38.690 ;
    END
  END VDDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 35.490 1.000 39.490 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.530 0.030 68.550 33.490 ;
      RECT 2.890 1.390 16.890 32.130 ;
      RECT 18.950 1.390 32.950 32.130 ;
      RECT 35.010 1.390 46.410 32.130 ;
      RECT 48.470 1.390 67.190 27.560 ;
      RECT 3.930 2.430 15.850 31.090 ;
      RECT 19.990 2.430 31.910 31.090 ;
      RECT 36.050 2.430 45.370 31.090 ;
      RECT 4.930 3.430 14.850 30.090 ;
      RECT 20.990 3.430 30.910 30.090 ;
      RECT 37.050 3.430 44.370 30.090 ;
      RECT 51.020 3.900 51.980 4.200 ;
      RECT 62.500 3.900 64.640 4.200 ;
      POLYGON 6.800 6.310 6.800 6.910 8.885 6.910 8.885 27.160 9.095 27.160 9.095 6.910 11.265 6.910 11.265 27.160 11.475 27.160 11.475 6.910 13.420 6.910 13.420 6.310 ;
      POLYGON 22.860 6.310 22.860 6.910 24.945 6.910 24.945 27.160 25.155 27.160 25.155 6.910 27.325 6.910 27.325 27.160 27.535 27.160 27.535 6.910 29.480 6.910 29.480 6.310 ;
      POLYGON 38.920 6.310 38.920 6.910 39.705 6.910 39.705 27.160 39.915 27.160 39.915 6.910 40.785 6.910 40.785 27.160 40.995 27.160 40.995 6.910 42.940 6.910 42.940 6.310 ;
      RECT 6.505 7.160 6.715 27.160 ;
      RECT 22.565 7.160 22.775 27.160 ;
      RECT 38.625 7.160 38.835 27.160 ;
      RECT 58.100 24.750 59.060 25.050 ;
      RECT 1.530 50.720 330.750 97.580 ;
      RECT 2.570 51.760 329.710 96.540 ;
      RECT 3.570 52.760 328.710 95.540 ;
    LAYER Metal2 ;
      RECT 51.020 3.900 51.980 4.200 ;
      RECT 62.500 3.900 64.640 4.200 ;
      POLYGON 4.930 4.710 4.930 5.710 6.110 5.710 6.110 27.160 7.110 27.160 7.110 5.710 10.870 5.710 10.870 27.160 11.870 27.160 11.870 6.910 13.420 6.910 13.420 6.310 11.870 6.310 11.870 4.710 ;
      POLYGON 20.990 4.710 20.990 5.710 22.170 5.710 22.170 27.160 23.170 27.160 23.170 5.710 26.930 5.710 26.930 27.760 25.550 27.760 25.550 7.160 24.550 7.160 24.550 28.760 29.480 28.760 29.480 6.310 27.930 6.310 27.930 4.710 ;
      POLYGON 37.050 4.710 37.050 5.710 38.310 5.710 38.310 27.160 39.390 27.160 39.390 28.760 42.940 28.760 42.940 6.310 41.310 6.310 41.310 4.710 ;
      RECT 8.490 7.160 9.490 28.760 ;
      RECT 58.100 24.750 59.060 25.050 ;
      RECT 48.970 27.260 49.770 27.560 ;
      RECT 14.550 30.720 15.350 31.090 ;
      RECT 30.610 30.720 31.410 31.090 ;
      RECT 44.070 30.720 44.870 31.090 ;
      RECT 3.390 31.830 4.190 32.130 ;
      RECT 19.450 31.830 20.250 32.130 ;
      RECT 35.510 31.830 36.310 32.130 ;
      RECT 2.030 33.190 2.830 33.490 ;
      POLYGON 3.070 51.760 3.070 52.540 1.500 52.540 1.500 54.140 4.750 54.140 4.750 74.390 5.750 74.390 5.750 54.140 15.130 54.140 15.130 74.390 16.130 74.390 16.130 54.140 25.510 54.140 25.510 74.390 26.510 74.390 26.510 54.140 35.890 54.140 35.890 74.390 36.890 74.390 36.890 54.140 46.270 54.140 46.270 74.390 47.270 74.390 47.270 54.140 56.650 54.140 56.650 74.390 57.650 74.390 57.650 54.140 67.030 54.140 67.030 74.390 68.030 74.390 68.030 54.140 77.410 54.140 77.410 74.390 78.410 74.390 78.410 54.140 87.790 54.140 87.790 74.390 88.790 74.390 88.790 54.140 98.170 54.140 98.170 74.390 99.170 74.390 99.170 54.140 108.550 54.140 108.550 74.390 109.550 74.390 109.550 54.140 118.930 54.140 118.930 74.390 119.930 74.390 119.930 54.140 129.310 54.140 129.310 74.390 130.310 74.390 130.310 54.140 139.690 54.140 139.690 74.390 140.690 74.390 140.690 54.140 150.070 54.140 150.070 74.390 151.070 74.390 151.070 54.140 160.450 54.140 160.450 74.390 161.450 74.390 161.450 54.140 170.830 54.140 170.830 74.390 171.830 74.390 171.830 54.140 181.210 54.140 181.210 74.390 182.210 74.390 182.210 54.140 191.590 54.140 191.590 74.390 192.590 74.390 192.590 54.140 201.970 54.140 201.970 74.390 202.970 74.390 202.970 54.140 212.350 54.140 212.350 74.390 213.350 74.390 213.350 54.140 222.730 54.140 222.730 74.390 223.730 74.390 223.730 54.140 233.110 54.140 233.110 74.390 234.110 74.390 234.110 54.140 243.490 54.140 243.490 74.390 244.490 74.390 244.490 54.140 253.870 54.140 253.870 74.390 254.870 74.390 254.870 54.140 264.250 54.140 264.250 74.390 265.250 74.390 265.250 54.140 274.630 54.140 274.630 74.390 275.630 74.390 275.630 54.140 285.010 54.140 285.010 74.390 286.010 74.390 286.010 54.140 295.390 54.140 295.390 74.390 296.390 74.390 296.390 54.140 305.770 54.140 305.770 74.390 306.770 74.390 306.770 54.140 316.150 54.140 316.150 74.390 317.150 74.390 317.150 54.140 326.530 54.140 326.530 74.390 327.530 74.390 327.530 54.140 330.780 54.140 330.780 52.540 3.870 52.540 3.870 51.760 ;
      RECT 4.900 97.280 327.380 97.580 ;
    LAYER Metal3 ;
      RECT 51.020 3.900 51.980 40.890 ;
      POLYGON 62.500 3.900 62.500 43.090 63.690 43.090 63.690 49.690 64.640 49.690 64.640 3.900 ;
      RECT 5.460 4.710 6.260 45.290 ;
      RECT 21.520 4.710 22.320 47.490 ;
      RECT 37.580 4.710 38.380 36.490 ;
      RECT 12.420 6.310 13.420 43.090 ;
      RECT 58.100 24.750 59.060 43.090 ;
      RECT 48.970 27.260 49.770 36.490 ;
      RECT 8.590 27.760 9.390 49.690 ;
      RECT 24.650 27.760 25.450 45.290 ;
      RECT 39.410 27.760 40.210 47.490 ;
      RECT 14.550 30.720 15.350 40.890 ;
      RECT 30.610 30.720 31.410 40.890 ;
      RECT 44.070 30.720 44.870 38.690 ;
      POLYGON 3.390 31.830 3.390 33.190 2.030 33.190 2.030 36.490 4.190 36.490 4.190 31.830 ;
      RECT 19.450 31.830 20.250 36.490 ;
      RECT 35.510 31.830 36.310 36.490 ;
      POLYGON 3.070 37.690 3.070 52.540 1.500 52.540 1.500 54.140 4.750 54.140 4.750 74.390 5.750 74.390 5.750 54.140 15.130 54.140 15.130 74.390 16.130 74.390 16.130 54.140 25.510 54.140 25.510 74.390 26.510 74.390 26.510 54.140 35.890 54.140 35.890 74.390 36.890 74.390 36.890 54.140 46.270 54.140 46.270 74.390 47.270 74.390 47.270 54.140 56.650 54.140 56.650 74.390 57.650 74.390 57.650 54.140 67.030 54.140 67.030 74.390 68.030 74.390 68.030 54.140 77.410 54.140 77.410 74.390 78.410 74.390 78.410 54.140 87.790 54.140 87.790 74.390 88.790 74.390 88.790 54.140 98.170 54.140 98.170 74.390 99.170 74.390 99.170 54.140 108.550 54.140 108.550 74.390 109.550 74.390 109.550 54.140 118.930 54.140 118.930 74.390 119.930 74.390 119.930 54.140 129.310 54.140 129.310 74.390 130.310 74.390 130.310 54.140 139.690 54.140 139.690 74.390 140.690 74.390 140.690 54.140 150.070 54.140 150.070 74.390 151.070 74.390 151.070 54.140 160.450 54.140 160.450 74.390 161.450 74.390 161.450 54.140 170.830 54.140 170.830 74.390 171.830 74.390 171.830 54.140 181.210 54.140 181.210 74.390 182.210 74.390 182.210 54.140 191.590 54.140 191.590 74.390 192.590 74.390 192.590 54.140 201.970 54.140 201.970 74.390 202.970 74.390 202.970 54.140 212.350 54.140 212.350 74.390 213.350 74.390 213.350 54.140 222.730 54.140 222.730 74.390 223.730 74.390 223.730 54.140 233.110 54.140 233.110 74.390 234.110 74.390 234.110 54.140 243.490 54.140 243.490 74.390 244.490 74.390 244.490 54.140 253.870 54.140 253.870 74.390 254.870 74.390 254.870 54.140 264.250 54.140 264.250 74.390 265.250 74.390 265.250 54.140 274.630 54.140 274.630 74.390 275.630 74.390 275.630 54.140 285.010 54.140 285.010 74.390 286.010 74.390 286.010 54.140 295.390 54.140 295.390 74.390 296.390 74.390 296.390 54.140 305.770 54.140 305.770 74.390 306.770 74.390 306.770 54.140 316.150 54.140 316.150 74.390 317.150 74.390 317.150 54.140 326.530 54.140 326.530 74.390 327.530 74.390 327.530 54.140 330.780 54.140 330.780 52.540 3.870 52.540 3.870 37.690 ;
      RECT 4.900 97.280 327.380 97.580 ;
    LAYER Metal4 ;
      RECT 0.000 35.490 68.580 36.490 ;
      RECT 1.240 37.690 68.580 38.690 ;
      RECT 1.240 39.890 68.580 40.890 ;
      RECT 0.000 42.090 68.580 43.090 ;
      RECT 0.000 44.290 68.580 45.290 ;
      RECT 0.000 46.490 68.580 47.490 ;
      POLYGON 0.000 48.690 0.000 49.690 1.500 49.690 1.500 97.610 3.900 97.610 3.900 54.140 4.750 54.140 4.750 74.390 5.750 74.390 5.750 54.140 15.130 54.140 15.130 74.390 16.130 74.390 16.130 54.140 25.510 54.140 25.510 74.390 26.510 74.390 26.510 54.140 35.890 54.140 35.890 74.390 36.890 74.390 36.890 54.140 46.270 54.140 46.270 74.390 47.270 74.390 47.270 54.140 56.650 54.140 56.650 74.390 57.650 74.390 57.650 54.140 67.030 54.140 67.030 74.390 68.030 74.390 68.030 54.140 77.410 54.140 77.410 74.390 78.410 74.390 78.410 54.140 87.790 54.140 87.790 74.390 88.790 74.390 88.790 54.140 98.170 54.140 98.170 74.390 99.170 74.390 99.170 54.140 108.550 54.140 108.550 74.390 109.550 74.390 109.550 54.140 118.930 54.140 118.930 74.390 119.930 74.390 119.930 54.140 129.310 54.140 129.310 74.390 130.310 74.390 130.310 54.140 139.690 54.140 139.690 74.390 140.690 74.390 140.690 54.140 150.070 54.140 150.070 74.390 151.070 74.390 151.070 54.140 160.450 54.140 160.450 74.390 161.450 74.390 161.450 54.140 170.830 54.140 170.830 74.390 171.830 74.390 171.830 54.140 181.210 54.140 181.210 74.390 182.210 74.390 182.210 54.140 191.590 54.140 191.590 74.390 192.590 74.390 192.590 54.140 201.970 54.140 201.970 74.390 202.970 74.390 202.970 54.140 212.350 54.140 212.350 74.390 213.350 74.390 213.350 54.140 222.730 54.140 222.730 74.390 223.730 74.390 223.730 54.140 233.110 54.140 233.110 74.390 234.110 74.390 234.110 54.140 243.490 54.140 243.490 74.390 244.490 74.390 244.490 54.140 253.870 54.140 253.870 74.390 254.870 74.390 254.870 54.140 264.250 54.140 264.250 74.390 265.250 74.390 265.250 54.140 274.630 54.140 274.630 74.390 275.630 74.390 275.630 54.140 285.010 54.140 285.010 74.390 286.010 74.390 286.010 54.140 295.390 54.140 295.390 74.390 296.390 74.390 296.390 54.140 305.770 54.140 305.770 74.390 306.770 74.390 306.770 54.140 316.150 54.140 316.150 74.390 317.150 74.390 317.150 54.140 326.530 54.140 326.530 74.390 327.530 74.390 327.530 54.140 328.380 54.140 328.380 97.610 330.780 97.610 330.780 50.690 328.380 50.690 328.380 52.540 3.900 52.540 3.900 49.690 68.580 49.690 68.580 48.690 ;
      RECT 4.900 97.280 327.380 97.580 ;
    LAYER Metal5 ;
      POLYGON 0.000 0.000 0.000 35.250 1.240 35.250 1.240 39.730 0.000 39.730 0.000 97.610 330.780 97.610 330.780 0.000 ;
    LAYER TopMetal1 ;
      POLYGON 5.735 0.925 5.735 50.690 1.500 50.690 1.500 97.610 3.900 97.610 3.900 96.685 328.380 96.685 328.380 97.610 330.780 97.610 330.780 50.690 326.545 50.690 326.545 0.925 ;
    LAYER TopMetal2 ;
      POLYGON 1.500 0.600 1.500 67.150 5.900 67.150 5.900 81.150 1.500 81.150 1.500 97.610 3.900 97.610 3.900 97.600 328.380 97.600 328.380 97.610 330.780 97.610 330.780 0.600 ;
  END
END pa_bias

END LIBRARY
