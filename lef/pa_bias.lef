VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_bias
  CLASS BLOCK ;
  FOREIGN pa_bias 0 0 ;
  ORIGIN 0 0 ;
  SIZE 186.300 BY 184.960 ;
  SYMMETRY X Y ;
  PIN VCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 1.500 112.825 3.900 122.825 ;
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
      RECT 1.530 0.030 73.590 33.490 ;
      RECT 2.890 1.390 16.450 32.130 ;
      RECT 18.510 1.390 32.070 32.130 ;
      RECT 34.130 1.390 50.270 32.130 ;
      RECT 52.330 1.390 72.230 26.995 ;
      RECT 3.930 2.430 15.410 31.090 ;
      RECT 19.550 2.430 31.030 31.090 ;
      RECT 35.170 2.430 49.230 31.090 ;
      RECT 4.930 3.430 14.410 30.090 ;
      RECT 20.550 3.430 30.030 30.090 ;
      RECT 36.170 3.430 48.230 30.090 ;
      RECT 63.140 3.900 64.100 4.200 ;
      RECT 67.540 3.900 69.680 4.200 ;
      RECT 54.880 3.940 55.840 4.240 ;
      POLYGON 6.800 6.310 6.800 6.910 7.585 6.910 7.585 27.160 7.795 27.160 7.795 6.910 8.665 6.910 8.665 27.160 8.875 27.160 8.875 6.910 9.745 6.910 9.745 27.160 9.955 27.160 9.955 6.910 10.825 6.910 10.825 27.160 11.035 27.160 11.035 6.910 12.980 6.910 12.980 6.310 ;
      POLYGON 22.420 6.310 22.420 6.910 23.205 6.910 23.205 27.160 23.415 27.160 23.415 6.910 24.285 6.910 24.285 27.160 24.495 27.160 24.495 6.910 25.365 6.910 25.365 27.160 25.575 27.160 25.575 6.910 26.445 6.910 26.445 27.160 26.655 27.160 26.655 6.910 28.600 6.910 28.600 6.310 ;
      POLYGON 38.040 6.310 38.040 6.910 39.125 6.910 39.125 27.160 39.335 27.160 39.335 6.910 40.505 6.910 40.505 27.160 40.715 27.160 40.715 6.910 41.885 6.910 41.885 27.160 42.095 27.160 42.095 6.910 43.265 6.910 43.265 27.160 43.475 27.160 43.475 6.910 44.645 6.910 44.645 27.160 44.855 27.160 44.855 6.910 46.800 6.910 46.800 6.310 ;
      RECT 6.505 7.160 6.715 27.160 ;
      RECT 22.125 7.160 22.335 27.160 ;
      RECT 37.745 7.160 37.955 27.160 ;
      RECT 1.530 50.720 186.270 184.930 ;
      RECT 2.570 51.760 185.230 183.890 ;
      RECT 3.570 52.760 184.230 182.890 ;
    LAYER Metal2 ;
      RECT 63.140 3.900 64.100 4.200 ;
      RECT 67.540 3.900 69.680 4.200 ;
      RECT 54.880 3.940 55.840 4.240 ;
      POLYGON 4.930 4.710 4.930 5.710 6.190 5.710 6.190 27.160 7.270 27.160 7.270 28.760 10.270 28.760 10.270 27.160 11.350 27.160 11.350 6.910 12.980 6.910 12.980 6.310 11.350 6.310 11.350 4.710 ;
      POLYGON 20.550 4.710 20.550 5.710 21.810 5.710 21.810 27.160 22.890 27.160 22.890 28.760 28.600 28.760 28.600 6.310 26.970 6.310 26.970 4.710 ;
      POLYGON 36.170 4.710 36.170 5.710 37.350 5.710 37.350 27.160 38.730 27.160 38.730 28.760 46.800 28.760 46.800 6.310 45.800 6.310 45.800 7.160 43.870 7.160 43.870 4.710 ;
      RECT 52.830 26.695 53.630 26.995 ;
      RECT 14.110 30.720 14.910 31.090 ;
      RECT 29.730 30.720 30.530 31.090 ;
      RECT 47.930 30.720 48.730 31.090 ;
      RECT 3.390 31.830 4.190 32.130 ;
      RECT 19.010 31.830 19.810 32.130 ;
      RECT 34.630 31.830 35.430 32.130 ;
      RECT 2.030 33.190 2.830 33.490 ;
      POLYGON 3.070 51.760 3.070 52.540 1.500 52.540 1.500 54.140 77.830 54.140 77.830 74.890 1.500 74.890 1.500 76.490 77.830 76.490 77.830 96.740 78.830 96.740 78.830 76.490 88.210 76.490 88.210 96.740 89.210 96.740 89.210 76.490 98.590 76.490 98.590 96.740 99.590 96.740 99.590 76.490 108.970 76.490 108.970 96.740 109.970 96.740 109.970 76.490 186.300 76.490 186.300 74.890 109.970 74.890 109.970 54.140 186.300 54.140 186.300 52.540 3.870 52.540 3.870 51.760 ;
      RECT 4.900 184.630 182.900 184.930 ;
    LAYER Metal3 ;
      RECT 63.140 3.900 64.100 40.890 ;
      POLYGON 67.540 3.900 67.540 43.090 68.720 43.090 68.720 49.690 69.680 49.690 69.680 3.900 ;
      RECT 54.880 3.940 55.840 43.090 ;
      RECT 5.460 4.710 6.260 45.290 ;
      RECT 21.080 4.710 21.880 47.490 ;
      RECT 36.700 4.710 37.500 36.490 ;
      RECT 11.980 6.310 12.980 43.090 ;
      RECT 52.830 26.695 53.630 36.490 ;
      RECT 8.370 27.760 9.170 49.690 ;
      RECT 23.990 27.760 24.790 45.290 ;
      RECT 41.590 27.760 42.390 47.490 ;
      RECT 14.110 30.720 14.910 40.890 ;
      RECT 29.730 30.720 30.530 40.890 ;
      RECT 47.930 30.720 48.730 38.690 ;
      POLYGON 3.390 31.830 3.390 33.190 2.030 33.190 2.030 36.490 4.190 36.490 4.190 31.830 ;
      RECT 19.010 31.830 19.810 36.490 ;
      RECT 34.630 31.830 35.430 36.490 ;
      POLYGON 3.070 37.690 3.070 52.540 1.500 52.540 1.500 54.140 77.830 54.140 77.830 74.890 1.500 74.890 1.500 76.490 77.830 76.490 77.830 96.740 78.830 96.740 78.830 76.490 88.210 76.490 88.210 96.740 89.210 96.740 89.210 76.490 98.590 76.490 98.590 96.740 99.590 96.740 99.590 76.490 108.970 76.490 108.970 96.740 109.970 96.740 109.970 76.490 186.300 76.490 186.300 74.890 109.970 74.890 109.970 54.140 186.300 54.140 186.300 52.540 3.870 52.540 3.870 37.690 ;
      RECT 4.900 184.630 182.900 184.930 ;
    LAYER Metal4 ;
      RECT 0.000 35.490 73.620 36.490 ;
      RECT 1.240 37.690 73.620 38.690 ;
      RECT 1.240 39.890 73.620 40.890 ;
      RECT 0.000 42.090 73.620 43.090 ;
      RECT 0.000 44.290 73.620 45.290 ;
      RECT 0.000 46.490 73.620 47.490 ;
      POLYGON 0.000 48.690 0.000 49.690 1.500 49.690 1.500 184.960 3.900 184.960 3.900 76.490 77.830 76.490 77.830 96.740 78.830 96.740 78.830 76.490 88.210 76.490 88.210 96.740 89.210 96.740 89.210 76.490 98.590 76.490 98.590 96.740 99.590 96.740 99.590 76.490 108.970 76.490 108.970 96.740 109.970 96.740 109.970 76.490 183.900 76.490 183.900 184.960 186.300 184.960 186.300 50.690 183.900 50.690 183.900 52.540 3.900 52.540 3.900 49.690 73.620 49.690 73.620 48.690 ;
      RECT 4.900 184.630 182.900 184.930 ;
    LAYER Metal5 ;
      POLYGON 0.000 0.000 0.000 35.250 1.240 35.250 1.240 39.730 0.000 39.730 0.000 184.960 186.300 184.960 186.300 0.000 ;
    LAYER TopMetal1 ;
      POLYGON 5.665 1.130 5.665 50.690 1.500 50.690 1.500 184.960 3.900 184.960 3.900 183.830 183.900 183.830 183.900 184.960 186.300 184.960 186.300 50.690 182.135 50.690 182.135 1.130 ;
    LAYER TopMetal2 ;
      POLYGON 1.500 0.600 1.500 110.825 5.900 110.825 5.900 124.825 1.500 124.825 1.500 184.960 3.900 184.960 3.900 184.940 183.900 184.940 183.900 184.960 186.300 184.960 186.300 0.600 ;
  END
END pa_bias

END LIBRARY
