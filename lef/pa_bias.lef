VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_bias
  CLASS BLOCK ;
  FOREIGN pa_bias 0 0 ;
  ORIGIN 0 0 ;
  SIZE 278.880 BY 77.610 ;
  SYMMETRY X Y ;
  PIN VCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 1.500 59.150 3.900 69.150 ;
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
      RECT 1.530 0.030 74.420 33.490 ;
      RECT 2.890 1.390 17.650 32.130 ;
      RECT 19.710 1.390 34.470 32.130 ;
      RECT 36.530 1.390 49.920 32.130 ;
      RECT 51.980 1.390 73.060 27.620 ;
      RECT 3.930 2.430 16.610 31.090 ;
      RECT 20.750 2.430 33.430 31.090 ;
      RECT 37.570 2.430 48.880 31.090 ;
      RECT 4.930 3.430 15.610 30.090 ;
      RECT 21.750 3.430 32.430 30.090 ;
      RECT 38.570 3.430 47.880 30.090 ;
      RECT 54.530 3.900 55.490 4.200 ;
      RECT 68.370 3.900 70.510 4.200 ;
      POLYGON 6.800 6.310 6.800 6.910 7.885 6.910 7.885 27.160 8.095 27.160 8.095 6.910 9.265 6.910 9.265 27.160 9.475 27.160 9.475 6.910 10.645 6.910 10.645 27.160 10.855 27.160 10.855 6.910 12.025 6.910 12.025 27.160 12.235 27.160 12.235 6.910 14.180 6.910 14.180 6.310 ;
      POLYGON 23.620 6.310 23.620 6.910 24.705 6.910 24.705 27.160 24.915 27.160 24.915 6.910 26.085 6.910 26.085 27.160 26.295 27.160 26.295 6.910 27.465 6.910 27.465 27.160 27.675 27.160 27.675 6.910 28.845 6.910 28.845 27.160 29.055 27.160 29.055 6.910 31.000 6.910 31.000 6.310 ;
      POLYGON 40.440 6.310 40.440 6.910 40.975 6.910 40.975 27.160 41.185 27.160 41.185 6.910 41.805 6.910 41.805 27.160 42.015 27.160 42.015 6.910 42.635 6.910 42.635 27.160 42.845 27.160 42.845 6.910 43.465 6.910 43.465 27.160 43.675 27.160 43.675 6.910 44.295 6.910 44.295 27.160 44.505 27.160 44.505 6.910 46.450 6.910 46.450 6.310 ;
      RECT 6.505 7.160 6.715 27.160 ;
      RECT 23.325 7.160 23.535 27.160 ;
      RECT 40.145 7.160 40.355 27.160 ;
      RECT 63.970 24.810 64.930 25.110 ;
      RECT 1.530 50.720 278.850 77.580 ;
      RECT 2.570 51.760 277.810 76.540 ;
      RECT 3.570 52.760 276.810 75.540 ;
    LAYER Metal2 ;
      RECT 54.530 3.900 55.490 4.200 ;
      RECT 68.370 3.900 70.510 4.200 ;
      POLYGON 4.930 4.710 4.930 5.710 6.110 5.710 6.110 27.160 7.490 27.160 7.490 28.760 11.250 28.760 11.250 27.160 12.630 27.160 12.630 6.910 14.180 6.910 14.180 6.310 12.630 6.310 12.630 4.710 ;
      POLYGON 21.750 4.710 21.750 5.710 22.930 5.710 22.930 27.160 24.310 27.160 24.310 28.760 31.000 28.760 31.000 6.310 29.450 6.310 29.450 4.710 ;
      POLYGON 38.570 4.710 38.570 5.710 39.955 5.710 39.955 27.160 40.785 27.160 40.785 28.760 46.450 28.760 46.450 6.310 45.450 6.310 45.450 27.760 44.695 27.760 44.695 7.160 43.865 7.160 43.865 4.710 ;
      RECT 63.970 24.810 64.930 25.110 ;
      RECT 52.480 27.320 53.280 27.620 ;
      RECT 15.310 30.720 16.110 31.090 ;
      RECT 32.130 30.720 32.930 31.090 ;
      RECT 47.580 30.720 48.380 31.090 ;
      RECT 3.390 31.830 4.190 32.130 ;
      RECT 20.210 31.830 21.010 32.130 ;
      RECT 37.030 31.830 37.830 32.130 ;
      RECT 2.030 33.190 2.830 33.490 ;
      POLYGON 3.070 51.760 3.070 52.540 1.500 52.540 1.500 54.140 4.750 54.140 4.750 74.390 5.750 74.390 5.750 54.140 15.130 54.140 15.130 74.390 16.130 74.390 16.130 54.140 25.510 54.140 25.510 74.390 26.510 74.390 26.510 54.140 35.890 54.140 35.890 74.390 36.890 74.390 36.890 54.140 46.270 54.140 46.270 74.390 47.270 74.390 47.270 54.140 56.650 54.140 56.650 74.390 57.650 74.390 57.650 54.140 67.030 54.140 67.030 74.390 68.030 74.390 68.030 54.140 77.410 54.140 77.410 74.390 78.410 74.390 78.410 54.140 87.790 54.140 87.790 74.390 88.790 74.390 88.790 54.140 98.170 54.140 98.170 74.390 99.170 74.390 99.170 54.140 108.550 54.140 108.550 74.390 109.550 74.390 109.550 54.140 118.930 54.140 118.930 74.390 119.930 74.390 119.930 54.140 129.310 54.140 129.310 74.390 130.310 74.390 130.310 54.140 139.690 54.140 139.690 74.390 140.690 74.390 140.690 54.140 150.070 54.140 150.070 74.390 151.070 74.390 151.070 54.140 160.450 54.140 160.450 74.390 161.450 74.390 161.450 54.140 170.830 54.140 170.830 74.390 171.830 74.390 171.830 54.140 181.210 54.140 181.210 74.390 182.210 74.390 182.210 54.140 191.590 54.140 191.590 74.390 192.590 74.390 192.590 54.140 201.970 54.140 201.970 74.390 202.970 74.390 202.970 54.140 212.350 54.140 212.350 74.390 213.350 74.390 213.350 54.140 222.730 54.140 222.730 74.390 223.730 74.390 223.730 54.140 233.110 54.140 233.110 74.390 234.110 74.390 234.110 54.140 243.490 54.140 243.490 74.390 244.490 74.390 244.490 54.140 253.870 54.140 253.870 74.390 254.870 74.390 254.870 54.140 264.250 54.140 264.250 74.390 265.250 74.390 265.250 54.140 274.630 54.140 274.630 74.390 275.630 74.390 275.630 54.140 278.880 54.140 278.880 52.540 3.870 52.540 3.870 51.760 ;
      RECT 4.900 77.280 275.480 77.580 ;
    LAYER Metal3 ;
      RECT 54.530 3.900 55.490 40.890 ;
      POLYGON 68.370 3.900 68.370 43.090 69.550 43.090 69.550 49.690 70.510 49.690 70.510 3.900 ;
      RECT 5.460 4.710 6.260 45.290 ;
      RECT 22.280 4.710 23.080 47.490 ;
      RECT 39.100 4.710 39.900 36.490 ;
      RECT 13.180 6.310 14.180 43.090 ;
      RECT 63.970 24.810 64.930 43.090 ;
      RECT 52.480 27.320 53.280 36.490 ;
      RECT 8.970 27.760 9.770 49.690 ;
      RECT 25.790 27.760 26.590 45.290 ;
      RECT 42.340 27.760 43.140 47.490 ;
      RECT 15.310 30.720 16.110 40.890 ;
      RECT 32.130 30.720 32.930 40.890 ;
      RECT 47.580 30.720 48.380 38.690 ;
      POLYGON 3.390 31.830 3.390 33.190 2.030 33.190 2.030 36.490 4.190 36.490 4.190 31.830 ;
      RECT 20.210 31.830 21.010 36.490 ;
      RECT 37.030 31.830 37.830 36.490 ;
      POLYGON 3.070 37.690 3.070 52.540 1.500 52.540 1.500 54.140 4.750 54.140 4.750 74.390 5.750 74.390 5.750 54.140 15.130 54.140 15.130 74.390 16.130 74.390 16.130 54.140 25.510 54.140 25.510 74.390 26.510 74.390 26.510 54.140 35.890 54.140 35.890 74.390 36.890 74.390 36.890 54.140 46.270 54.140 46.270 74.390 47.270 74.390 47.270 54.140 56.650 54.140 56.650 74.390 57.650 74.390 57.650 54.140 67.030 54.140 67.030 74.390 68.030 74.390 68.030 54.140 77.410 54.140 77.410 74.390 78.410 74.390 78.410 54.140 87.790 54.140 87.790 74.390 88.790 74.390 88.790 54.140 98.170 54.140 98.170 74.390 99.170 74.390 99.170 54.140 108.550 54.140 108.550 74.390 109.550 74.390 109.550 54.140 118.930 54.140 118.930 74.390 119.930 74.390 119.930 54.140 129.310 54.140 129.310 74.390 130.310 74.390 130.310 54.140 139.690 54.140 139.690 74.390 140.690 74.390 140.690 54.140 150.070 54.140 150.070 74.390 151.070 74.390 151.070 54.140 160.450 54.140 160.450 74.390 161.450 74.390 161.450 54.140 170.830 54.140 170.830 74.390 171.830 74.390 171.830 54.140 181.210 54.140 181.210 74.390 182.210 74.390 182.210 54.140 191.590 54.140 191.590 74.390 192.590 74.390 192.590 54.140 201.970 54.140 201.970 74.390 202.970 74.390 202.970 54.140 212.350 54.140 212.350 74.390 213.350 74.390 213.350 54.140 222.730 54.140 222.730 74.390 223.730 74.390 223.730 54.140 233.110 54.140 233.110 74.390 234.110 74.390 234.110 54.140 243.490 54.140 243.490 74.390 244.490 74.390 244.490 54.140 253.870 54.140 253.870 74.390 254.870 74.390 254.870 54.140 264.250 54.140 264.250 74.390 265.250 74.390 265.250 54.140 274.630 54.140 274.630 74.390 275.630 74.390 275.630 54.140 278.880 54.140 278.880 52.540 3.870 52.540 3.870 37.690 ;
      RECT 4.900 77.280 275.480 77.580 ;
    LAYER Metal4 ;
      RECT 0.000 35.490 74.450 36.490 ;
      RECT 1.240 37.690 74.450 38.690 ;
      RECT 1.240 39.890 74.450 40.890 ;
      RECT 0.000 42.090 74.450 43.090 ;
      RECT 0.000 44.290 74.450 45.290 ;
      RECT 0.000 46.490 74.450 47.490 ;
      POLYGON 0.000 48.690 0.000 49.690 1.500 49.690 1.500 77.610 3.900 77.610 3.900 54.140 4.750 54.140 4.750 74.390 5.750 74.390 5.750 54.140 15.130 54.140 15.130 74.390 16.130 74.390 16.130 54.140 25.510 54.140 25.510 74.390 26.510 74.390 26.510 54.140 35.890 54.140 35.890 74.390 36.890 74.390 36.890 54.140 46.270 54.140 46.270 74.390 47.270 74.390 47.270 54.140 56.650 54.140 56.650 74.390 57.650 74.390 57.650 54.140 67.030 54.140 67.030 74.390 68.030 74.390 68.030 54.140 77.410 54.140 77.410 74.390 78.410 74.390 78.410 54.140 87.790 54.140 87.790 74.390 88.790 74.390 88.790 54.140 98.170 54.140 98.170 74.390 99.170 74.390 99.170 54.140 108.550 54.140 108.550 74.390 109.550 74.390 109.550 54.140 118.930 54.140 118.930 74.390 119.930 74.390 119.930 54.140 129.310 54.140 129.310 74.390 130.310 74.390 130.310 54.140 139.690 54.140 139.690 74.390 140.690 74.390 140.690 54.140 150.070 54.140 150.070 74.390 151.070 74.390 151.070 54.140 160.450 54.140 160.450 74.390 161.450 74.390 161.450 54.140 170.830 54.140 170.830 74.390 171.830 74.390 171.830 54.140 181.210 54.140 181.210 74.390 182.210 74.390 182.210 54.140 191.590 54.140 191.590 74.390 192.590 74.390 192.590 54.140 201.970 54.140 201.970 74.390 202.970 74.390 202.970 54.140 212.350 54.140 212.350 74.390 213.350 74.390 213.350 54.140 222.730 54.140 222.730 74.390 223.730 74.390 223.730 54.140 233.110 54.140 233.110 74.390 234.110 74.390 234.110 54.140 243.490 54.140 243.490 74.390 244.490 74.390 244.490 54.140 253.870 54.140 253.870 74.390 254.870 74.390 254.870 54.140 264.250 54.140 264.250 74.390 265.250 74.390 265.250 54.140 274.630 54.140 274.630 74.390 275.630 74.390 275.630 54.140 276.480 54.140 276.480 77.610 278.880 77.610 278.880 50.690 276.480 50.690 276.480 52.540 3.900 52.540 3.900 49.690 74.450 49.690 74.450 48.690 ;
      RECT 4.900 77.280 275.480 77.580 ;
    LAYER Metal5 ;
      POLYGON 0.000 0.000 0.000 35.250 1.240 35.250 1.240 39.730 0.000 39.730 0.000 77.610 278.880 77.610 278.880 0.000 ;
    LAYER TopMetal1 ;
      POLYGON 5.775 1.005 5.775 50.690 1.500 50.690 1.500 77.610 3.900 77.610 3.900 76.605 276.480 76.605 276.480 77.610 278.880 77.610 278.880 50.690 274.605 50.690 274.605 1.005 ;
    LAYER TopMetal2 ;
      POLYGON 1.500 0.600 1.500 57.150 5.900 57.150 5.900 71.150 1.500 71.150 1.500 77.610 278.880 77.610 278.880 0.600 ;
  END
END pa_bias

END LIBRARY
