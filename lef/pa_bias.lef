VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_bias
  CLASS BLOCK ;
  FOREIGN pa_bias 0 0 ;
  ORIGIN 0 0 ;
  SIZE 115.160 BY 116.720 ;
  SYMMETRY X Y ;
  PIN VCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 1.500 75.910 3.900 85.910 ;
    END
  END VCAS
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.300 1.000 35.300 ;
    END
  END VDDH
  PIN VDDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 32.100 1.000 33.100 ;
    END
  END VDDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 29.900 1.000 33.900 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.530 0.030 115.130 27.900 ;
      RECT 2.890 1.390 35.930 22.130 ;
      RECT 37.990 1.390 71.030 22.130 ;
      RECT 73.090 1.390 90.630 22.130 ;
      RECT 92.690 1.390 113.770 26.540 ;
      RECT 3.930 2.430 34.890 21.090 ;
      RECT 39.030 2.430 69.990 21.090 ;
      RECT 74.130 2.430 89.590 21.090 ;
      RECT 4.930 3.430 33.890 20.090 ;
      RECT 40.030 3.430 68.990 20.090 ;
      RECT 75.130 3.430 88.590 20.090 ;
      RECT 95.240 3.900 96.200 4.200 ;
      RECT 109.080 3.900 111.220 4.200 ;
      POLYGON 6.800 6.310 6.800 6.910 8.885 6.910 8.885 17.160 9.095 17.160 9.095 6.910 11.265 6.910 11.265 17.160 11.475 17.160 11.475 6.910 13.645 6.910 13.645 17.160 13.855 17.160 13.855 6.910 16.025 6.910 16.025 17.160 16.235 17.160 16.235 6.910 18.405 6.910 18.405 17.160 18.615 17.160 18.615 6.910 20.785 6.910 20.785 17.160 20.995 17.160 20.995 6.910 23.165 6.910 23.165 17.160 23.375 17.160 23.375 6.910 25.545 6.910 25.545 17.160 25.755 17.160 25.755 6.910 27.925 6.910 27.925 17.160 28.135 17.160 28.135 6.910 30.305 6.910 30.305 17.160 30.515 17.160 30.515 6.910 32.460 6.910 32.460 6.310 ;
      POLYGON 41.900 6.310 41.900 6.910 43.985 6.910 43.985 17.160 44.195 17.160 44.195 6.910 46.365 6.910 46.365 17.160 46.575 17.160 46.575 6.910 48.745 6.910 48.745 17.160 48.955 17.160 48.955 6.910 51.125 6.910 51.125 17.160 51.335 17.160 51.335 6.910 53.505 6.910 53.505 17.160 53.715 17.160 53.715 6.910 55.885 6.910 55.885 17.160 56.095 17.160 56.095 6.910 58.265 6.910 58.265 17.160 58.475 17.160 58.475 6.910 60.645 6.910 60.645 17.160 60.855 17.160 60.855 6.910 63.025 6.910 63.025 17.160 63.235 17.160 63.235 6.910 65.405 6.910 65.405 17.160 65.615 17.160 65.615 6.910 67.560 6.910 67.560 6.310 ;
      POLYGON 77.000 6.310 77.000 6.910 77.535 6.910 77.535 17.160 77.745 17.160 77.745 6.910 78.365 6.910 78.365 17.160 78.575 17.160 78.575 6.910 79.195 6.910 79.195 17.160 79.405 17.160 79.405 6.910 80.025 6.910 80.025 17.160 80.235 17.160 80.235 6.910 80.855 6.910 80.855 17.160 81.065 17.160 81.065 6.910 81.685 6.910 81.685 17.160 81.895 17.160 81.895 6.910 82.515 6.910 82.515 17.160 82.725 17.160 82.725 6.910 83.345 6.910 83.345 17.160 83.555 17.160 83.555 6.910 84.175 6.910 84.175 17.160 84.385 17.160 84.385 6.910 85.005 6.910 85.005 17.160 85.215 17.160 85.215 6.910 87.160 6.910 87.160 6.310 ;
      RECT 6.505 7.160 6.715 17.160 ;
      RECT 41.605 7.160 41.815 17.160 ;
      RECT 76.705 7.160 76.915 17.160 ;
      RECT 104.680 23.730 105.640 24.030 ;
      RECT 1.530 45.130 115.130 116.690 ;
      RECT 2.570 46.170 114.090 115.650 ;
      RECT 3.570 47.170 113.090 114.650 ;
    LAYER Metal2 ;
      RECT 95.240 3.900 96.200 4.200 ;
      RECT 109.080 3.900 111.220 4.200 ;
      POLYGON 4.930 4.710 4.930 5.710 6.110 5.710 6.110 17.160 7.110 17.160 7.110 5.710 10.870 5.710 10.870 17.760 9.490 17.760 9.490 7.160 8.490 7.160 8.490 18.760 28.530 18.760 28.530 7.160 27.530 7.160 27.530 17.760 26.150 17.760 26.150 5.710 29.910 5.710 29.910 17.160 30.910 17.160 30.910 6.910 32.460 6.910 32.460 6.310 30.910 6.310 30.910 4.710 ;
      POLYGON 40.030 4.710 40.030 5.710 41.210 5.710 41.210 17.160 42.210 17.160 42.210 5.710 45.970 5.710 45.970 17.760 44.590 17.760 44.590 7.160 43.590 7.160 43.590 18.760 67.560 18.760 67.560 6.310 66.010 6.310 66.010 4.710 ;
      POLYGON 75.130 4.710 75.130 5.710 76.515 5.710 76.515 17.160 77.345 17.160 77.345 18.760 87.160 18.760 87.160 6.310 86.160 6.310 86.160 17.760 85.405 17.760 85.405 4.710 ;
      RECT 33.590 20.720 34.390 21.090 ;
      RECT 68.690 20.720 69.490 21.090 ;
      RECT 88.290 20.720 89.090 21.090 ;
      RECT 3.390 21.830 4.190 22.130 ;
      RECT 38.490 21.830 39.290 22.130 ;
      RECT 73.590 21.830 74.390 22.130 ;
      RECT 104.680 23.730 105.640 24.030 ;
      RECT 93.190 26.240 93.990 26.540 ;
      RECT 2.030 27.600 2.830 27.900 ;
      POLYGON 3.070 46.170 3.070 46.950 1.500 46.950 1.500 48.550 5.470 48.550 5.470 69.300 1.500 69.300 1.500 70.900 5.470 70.900 5.470 91.650 1.500 91.650 1.500 93.250 5.470 93.250 5.470 113.500 6.470 113.500 6.470 93.250 7.850 93.250 7.850 113.500 8.850 113.500 8.850 93.250 10.230 93.250 10.230 113.500 11.230 113.500 11.230 93.250 12.610 93.250 12.610 113.500 13.610 113.500 13.610 93.250 14.990 93.250 14.990 113.500 15.990 113.500 15.990 93.250 17.370 93.250 17.370 113.500 18.370 113.500 18.370 93.250 19.750 93.250 19.750 113.500 20.750 113.500 20.750 93.250 22.130 93.250 22.130 113.500 23.130 113.500 23.130 93.250 24.510 93.250 24.510 113.500 25.510 113.500 25.510 93.250 26.890 93.250 26.890 113.500 27.890 113.500 27.890 93.250 29.270 93.250 29.270 113.500 30.270 113.500 30.270 93.250 31.650 93.250 31.650 113.500 32.650 113.500 32.650 93.250 34.030 93.250 34.030 113.500 35.030 113.500 35.030 93.250 36.410 93.250 36.410 113.500 37.410 113.500 37.410 93.250 38.790 93.250 38.790 113.500 39.790 113.500 39.790 93.250 41.170 93.250 41.170 113.500 42.170 113.500 42.170 93.250 43.550 93.250 43.550 113.500 44.550 113.500 44.550 93.250 45.930 93.250 45.930 113.500 46.930 113.500 46.930 93.250 48.310 93.250 48.310 113.500 49.310 113.500 49.310 93.250 50.690 93.250 50.690 113.500 51.690 113.500 51.690 93.250 53.070 93.250 53.070 113.500 54.070 113.500 54.070 93.250 55.450 93.250 55.450 113.500 56.450 113.500 56.450 93.250 57.830 93.250 57.830 113.500 58.830 113.500 58.830 93.250 60.210 93.250 60.210 113.500 61.210 113.500 61.210 93.250 62.590 93.250 62.590 113.500 63.590 113.500 63.590 93.250 64.970 93.250 64.970 113.500 65.970 113.500 65.970 93.250 67.350 93.250 67.350 113.500 68.350 113.500 68.350 93.250 69.730 93.250 69.730 113.500 70.730 113.500 70.730 93.250 72.110 93.250 72.110 113.500 73.110 113.500 73.110 93.250 74.490 93.250 74.490 113.500 75.490 113.500 75.490 93.250 76.870 93.250 76.870 113.500 77.870 113.500 77.870 93.250 79.250 93.250 79.250 113.500 80.250 113.500 80.250 93.250 81.630 93.250 81.630 113.500 82.630 113.500 82.630 93.250 84.010 93.250 84.010 113.500 85.010 113.500 85.010 93.250 86.390 93.250 86.390 113.500 87.390 113.500 87.390 93.250 88.770 93.250 88.770 113.500 89.770 113.500 89.770 93.250 91.150 93.250 91.150 113.500 92.150 113.500 92.150 93.250 93.530 93.250 93.530 113.500 94.530 113.500 94.530 93.250 95.910 93.250 95.910 113.500 96.910 113.500 96.910 93.250 98.290 93.250 98.290 113.500 99.290 113.500 99.290 93.250 100.670 93.250 100.670 113.500 101.670 113.500 101.670 93.250 103.050 93.250 103.050 113.500 104.050 113.500 104.050 93.250 105.430 93.250 105.430 113.500 106.430 113.500 106.430 93.250 107.810 93.250 107.810 113.500 108.810 113.500 108.810 93.250 110.190 93.250 110.190 113.500 111.190 113.500 111.190 93.250 115.160 93.250 115.160 91.650 111.190 91.650 111.190 70.900 115.160 70.900 115.160 69.300 111.190 69.300 111.190 48.550 115.160 48.550 115.160 46.950 3.870 46.950 3.870 46.170 ;
      RECT 4.900 116.390 111.760 116.690 ;
    LAYER Metal3 ;
      RECT 95.240 3.900 96.200 35.300 ;
      POLYGON 109.080 3.900 109.080 37.500 110.260 37.500 110.260 44.100 111.220 44.100 111.220 3.900 ;
      RECT 5.460 4.710 6.260 39.700 ;
      RECT 40.560 4.710 41.360 41.900 ;
      RECT 75.660 4.710 76.460 30.900 ;
      RECT 31.460 6.310 32.460 37.500 ;
      RECT 18.110 17.760 18.910 44.100 ;
      RECT 53.210 17.760 54.010 39.700 ;
      RECT 80.560 17.760 81.360 41.900 ;
      RECT 33.590 20.720 34.390 35.300 ;
      RECT 68.690 20.720 69.490 35.300 ;
      RECT 88.290 20.720 89.090 33.100 ;
      POLYGON 3.390 21.830 3.390 27.600 2.030 27.600 2.030 30.900 4.190 30.900 4.190 21.830 ;
      RECT 38.490 21.830 39.290 30.900 ;
      RECT 73.590 21.830 74.390 30.900 ;
      RECT 104.680 23.730 105.640 37.500 ;
      RECT 93.190 26.240 93.990 30.900 ;
      POLYGON 3.070 32.100 3.070 46.950 1.500 46.950 1.500 48.550 5.470 48.550 5.470 69.300 1.500 69.300 1.500 70.900 5.470 70.900 5.470 91.650 1.500 91.650 1.500 93.250 5.470 93.250 5.470 113.500 6.470 113.500 6.470 93.250 7.850 93.250 7.850 113.500 8.850 113.500 8.850 93.250 10.230 93.250 10.230 113.500 11.230 113.500 11.230 93.250 12.610 93.250 12.610 113.500 13.610 113.500 13.610 93.250 14.990 93.250 14.990 113.500 15.990 113.500 15.990 93.250 17.370 93.250 17.370 113.500 18.370 113.500 18.370 93.250 19.750 93.250 19.750 113.500 20.750 113.500 20.750 93.250 22.130 93.250 22.130 113.500 23.130 113.500 23.130 93.250 24.510 93.250 24.510 113.500 25.510 113.500 25.510 93.250 26.890 93.250 26.890 113.500 27.890 113.500 27.890 93.250 29.270 93.250 29.270 113.500 30.270 113.500 30.270 93.250 31.650 93.250 31.650 113.500 32.650 113.500 32.650 93.250 34.030 93.250 34.030 113.500 35.030 113.500 35.030 93.250 36.410 93.250 36.410 113.500 37.410 113.500 37.410 93.250 38.790 93.250 38.790 113.500 39.790 113.500 39.790 93.250 41.170 93.250 41.170 113.500 42.170 113.500 42.170 93.250 43.550 93.250 43.550 113.500 44.550 113.500 44.550 93.250 45.930 93.250 45.930 113.500 46.930 113.500 46.930 93.250 48.310 93.250 48.310 113.500 49.310 113.500 49.310 93.250 50.690 93.250 50.690 113.500 51.690 113.500 51.690 93.250 53.070 93.250 53.070 113.500 54.070 113.500 54.070 93.250 55.450 93.250 55.450 113.500 56.450 113.500 56.450 93.250 57.830 93.250 57.830 113.500 58.830 113.500 58.830 93.250 60.210 93.250 60.210 113.500 61.210 113.500 61.210 93.250 62.590 93.250 62.590 113.500 63.590 113.500 63.590 93.250 64.970 93.250 64.970 113.500 65.970 113.500 65.970 93.250 67.350 93.250 67.350 113.500 68.350 113.500 68.350 93.250 69.730 93.250 69.730 113.500 70.730 113.500 70.730 93.250 72.110 93.250 72.110 113.500 73.110 113.500 73.110 93.250 74.490 93.250 74.490 113.500 75.490 113.500 75.490 93.250 76.870 93.250 76.870 113.500 77.870 113.500 77.870 93.250 79.250 93.250 79.250 113.500 80.250 113.500 80.250 93.250 81.630 93.250 81.630 113.500 82.630 113.500 82.630 93.250 84.010 93.250 84.010 113.500 85.010 113.500 85.010 93.250 86.390 93.250 86.390 113.500 87.390 113.500 87.390 93.250 88.770 93.250 88.770 113.500 89.770 113.500 89.770 93.250 91.150 93.250 91.150 113.500 92.150 113.500 92.150 93.250 93.530 93.250 93.530 113.500 94.530 113.500 94.530 93.250 95.910 93.250 95.910 113.500 96.910 113.500 96.910 93.250 98.290 93.250 98.290 113.500 99.290 113.500 99.290 93.250 100.670 93.250 100.670 113.500 101.670 113.500 101.670 93.250 103.050 93.250 103.050 113.500 104.050 113.500 104.050 93.250 105.430 93.250 105.430 113.500 106.430 113.500 106.430 93.250 107.810 93.250 107.810 113.500 108.810 113.500 108.810 93.250 110.190 93.250 110.190 113.500 111.190 113.500 111.190 93.250 115.160 93.250 115.160 91.650 111.190 91.650 111.190 70.900 115.160 70.900 115.160 69.300 111.190 69.300 111.190 48.550 115.160 48.550 115.160 46.950 3.870 46.950 3.870 32.100 ;
      RECT 4.900 116.390 111.760 116.690 ;
    LAYER Metal4 ;
      RECT 0.000 29.900 115.160 30.900 ;
      RECT 1.240 32.100 115.160 33.100 ;
      RECT 1.240 34.300 115.160 35.300 ;
      RECT 0.000 36.500 115.160 37.500 ;
      RECT 0.000 38.700 115.160 39.700 ;
      RECT 0.000 40.900 115.160 41.900 ;
      POLYGON 0.000 43.100 0.000 44.100 1.500 44.100 1.500 116.720 3.900 116.720 3.900 93.250 5.470 93.250 5.470 113.500 6.470 113.500 6.470 93.250 7.850 93.250 7.850 113.500 8.850 113.500 8.850 93.250 10.230 93.250 10.230 113.500 11.230 113.500 11.230 93.250 12.610 93.250 12.610 113.500 13.610 113.500 13.610 93.250 14.990 93.250 14.990 113.500 15.990 113.500 15.990 93.250 17.370 93.250 17.370 113.500 18.370 113.500 18.370 93.250 19.750 93.250 19.750 113.500 20.750 113.500 20.750 93.250 22.130 93.250 22.130 113.500 23.130 113.500 23.130 93.250 24.510 93.250 24.510 113.500 25.510 113.500 25.510 93.250 26.890 93.250 26.890 113.500 27.890 113.500 27.890 93.250 29.270 93.250 29.270 113.500 30.270 113.500 30.270 93.250 31.650 93.250 31.650 113.500 32.650 113.500 32.650 93.250 34.030 93.250 34.030 113.500 35.030 113.500 35.030 93.250 36.410 93.250 36.410 113.500 37.410 113.500 37.410 93.250 38.790 93.250 38.790 113.500 39.790 113.500 39.790 93.250 41.170 93.250 41.170 113.500 42.170 113.500 42.170 93.250 43.550 93.250 43.550 113.500 44.550 113.500 44.550 93.250 45.930 93.250 45.930 113.500 46.930 113.500 46.930 93.250 48.310 93.250 48.310 113.500 49.310 113.500 49.310 93.250 50.690 93.250 50.690 113.500 51.690 113.500 51.690 93.250 53.070 93.250 53.070 113.500 54.070 113.500 54.070 93.250 55.450 93.250 55.450 113.500 56.450 113.500 56.450 93.250 57.830 93.250 57.830 113.500 58.830 113.500 58.830 93.250 60.210 93.250 60.210 113.500 61.210 113.500 61.210 93.250 62.590 93.250 62.590 113.500 63.590 113.500 63.590 93.250 64.970 93.250 64.970 113.500 65.970 113.500 65.970 93.250 67.350 93.250 67.350 113.500 68.350 113.500 68.350 93.250 69.730 93.250 69.730 113.500 70.730 113.500 70.730 93.250 72.110 93.250 72.110 113.500 73.110 113.500 73.110 93.250 74.490 93.250 74.490 113.500 75.490 113.500 75.490 93.250 76.870 93.250 76.870 113.500 77.870 113.500 77.870 93.250 79.250 93.250 79.250 113.500 80.250 113.500 80.250 93.250 81.630 93.250 81.630 113.500 82.630 113.500 82.630 93.250 84.010 93.250 84.010 113.500 85.010 113.500 85.010 93.250 86.390 93.250 86.390 113.500 87.390 113.500 87.390 93.250 88.770 93.250 88.770 113.500 89.770 113.500 89.770 93.250 91.150 93.250 91.150 113.500 92.150 113.500 92.150 93.250 93.530 93.250 93.530 113.500 94.530 113.500 94.530 93.250 95.910 93.250 95.910 113.500 96.910 113.500 96.910 93.250 98.290 93.250 98.290 113.500 99.290 113.500 99.290 93.250 100.670 93.250 100.670 113.500 101.670 113.500 101.670 93.250 103.050 93.250 103.050 113.500 104.050 113.500 104.050 93.250 105.430 93.250 105.430 113.500 106.430 113.500 106.430 93.250 107.810 93.250 107.810 113.500 108.810 113.500 108.810 93.250 110.190 93.250 110.190 113.500 111.190 113.500 111.190 93.250 112.760 93.250 112.760 116.720 115.160 116.720 115.160 45.100 112.760 45.100 112.760 46.950 3.900 46.950 3.900 44.100 115.160 44.100 115.160 43.100 ;
      RECT 4.900 116.390 111.760 116.690 ;
    LAYER Metal5 ;
      POLYGON 0.000 0.000 0.000 29.660 1.240 29.660 1.240 34.140 0.000 34.140 0.000 116.720 115.160 116.720 115.160 0.000 ;
    LAYER TopMetal1 ;
      POLYGON 6.160 1.030 6.160 45.100 1.500 45.100 1.500 116.720 3.900 116.720 3.900 115.690 112.760 115.690 112.760 116.720 115.160 116.720 115.160 45.100 110.480 45.100 110.480 1.030 ;
    LAYER TopMetal2 ;
      POLYGON 1.500 0.600 1.500 73.910 5.900 73.910 5.900 87.910 1.500 87.910 1.500 116.720 115.160 116.720 115.160 0.600 ;
  END
END pa_bias

END LIBRARY
