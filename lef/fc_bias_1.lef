VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_bias_1 0 0 ;
  SIZE 72.480 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 72.480 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 72.480 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias, V_BE plus V_RE above VEE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 72.480 1.930 ;
    END
  END VB
  OBS
    LAYER Metal1 ;
      RECT 1.220 0.840 2.180 1.620 ;
      RECT 3.420 1.320 4.380 1.620 ;
      RECT 1.220 5.580 4.380 5.880 ;
      RECT 5.620 0.840 6.580 1.620 ;
      RECT 5.620 8.380 6.580 8.680 ;
      RECT 7.820 1.320 8.975 1.620 ;
      RECT 10.215 0.840 11.370 1.620 ;
      RECT 7.820 11.180 11.370 11.480 ;
      RECT 12.610 1.320 13.395 1.620 ;
      RECT 14.635 1.320 15.420 1.620 ;
      RECT 12.610 11.180 15.420 11.480 ;
      RECT 16.660 1.320 17.525 1.620 ;
      RECT 18.765 1.320 19.630 1.620 ;
      RECT 16.660 11.180 19.630 11.480 ;
      RECT 20.870 3.870 22.830 4.170 ;
      RECT 20.870 5.490 22.830 5.790 ;
      RECT 12.855 1.995 25.010 2.205 ;
      RECT 24.070 1.320 25.660 1.620 ;
      RECT 24.070 11.180 25.660 11.760 ;
      RECT 5.955 10.395 30.375 10.605 ;
      RECT 30.480 5.615 31.180 7.170 ;
      RECT 29.855 5.140 31.805 5.380 ;
      POLYGON 32.325 7.425 32.350 7.425 32.350 7.635 32.325 7.635 32.325 7.650 29.905 7.650 29.905 7.410 32.325 7.410 ;
      RECT 35.380 5.615 36.080 7.170 ;
      RECT 19.050 2.415 36.475 2.625 ;
      POLYGON 36.705 5.380 36.630 5.380 36.630 7.410 36.655 7.410 36.655 7.650 34.805 7.650 34.805 7.410 36.330 7.410 36.330 5.380 34.755 5.380 34.755 5.140 36.705 5.140 ;
      RECT 40.280 5.615 40.980 7.170 ;
      RECT 8.255 2.835 41.375 3.045 ;
      RECT 42.130 5.615 42.830 7.170 ;
      RECT 39.705 7.420 43.405 7.860 ;
      RECT 39.655 5.140 43.455 5.380 ;
      RECT 41.085 9.975 46.925 10.185 ;
      RECT 47.030 5.615 47.730 7.170 ;
      POLYGON 48.355 5.380 48.280 5.380 48.280 7.410 48.305 7.410 48.305 7.650 46.455 7.650 46.455 7.410 47.980 7.410 47.980 5.380 46.405 5.380 46.405 5.140 48.355 5.140 ;
      RECT 51.930 5.615 52.630 7.170 ;
      RECT 22.205 3.255 53.025 3.465 ;
      RECT 53.780 5.615 54.480 7.170 ;
      RECT 55.630 5.615 56.330 7.170 ;
      RECT 57.480 5.615 58.180 7.170 ;
      RECT 51.355 7.420 58.755 7.860 ;
      RECT 51.305 5.140 58.805 5.380 ;
      RECT 52.735 9.555 62.275 9.765 ;
      RECT 62.380 5.615 63.080 7.170 ;
      POLYGON 63.705 5.380 63.630 5.380 63.630 7.410 63.655 7.410 63.655 7.650 61.805 7.650 61.805 7.410 63.330 7.410 63.330 5.380 61.755 5.380 61.755 5.140 63.705 5.140 ;
      RECT 63.185 9.135 67.175 9.345 ;
      RECT 67.280 5.615 67.980 7.170 ;
      POLYGON 68.605 5.380 68.530 5.380 68.530 7.410 68.555 7.410 68.555 7.650 66.705 7.650 66.705 7.410 68.230 7.410 68.230 5.380 66.655 5.380 66.655 5.140 68.605 5.140 ;
    LAYER Metal2 ;
      POLYGON 4.045 1.470 4.050 1.470 4.050 1.680 4.045 1.680 4.045 1.780 3.755 1.780 3.755 1.680 3.750 1.680 3.750 1.470 3.755 1.470 3.755 1.370 4.045 1.370 ;
      POLYGON 6.245 8.530 6.250 8.530 6.250 10.500 6.245 10.500 6.245 10.600 5.955 10.600 5.955 10.500 5.950 10.500 5.950 8.530 5.955 8.530 5.955 8.430 6.245 8.430 ;
      POLYGON 8.545 1.470 8.550 1.470 8.550 2.940 8.545 2.940 8.545 3.040 8.255 3.040 8.255 2.940 8.250 2.940 8.250 1.470 8.255 1.470 8.255 1.370 8.545 1.370 ;
      POLYGON 13.145 1.470 13.150 1.470 13.150 2.100 13.145 2.100 13.145 2.200 12.855 2.200 12.855 2.100 12.850 2.100 12.850 1.470 12.855 1.470 12.855 1.370 13.145 1.370 ;
      POLYGON 15.175 1.470 15.180 1.470 15.180 2.940 15.175 2.940 15.175 3.040 14.885 3.040 14.885 2.940 14.880 2.940 14.880 1.470 14.885 1.470 14.885 1.370 15.175 1.370 ;
      POLYGON 17.235 1.470 17.240 1.470 17.240 2.100 17.235 2.100 17.235 2.200 16.945 2.200 16.945 1.370 17.235 1.370 ;
      POLYGON 19.340 1.470 19.345 1.470 19.345 2.520 19.340 2.520 19.340 2.620 19.050 2.620 19.050 1.370 19.340 1.370 ;
      POLYGON 21.495 2.100 21.500 2.100 21.500 4.020 21.495 4.020 21.495 4.120 21.205 4.120 21.205 4.020 21.200 4.020 21.200 2.100 21.205 2.100 21.205 2.000 21.495 2.000 ;
      POLYGON 22.495 3.360 22.500 3.360 22.500 5.640 22.495 5.640 22.495 5.740 22.205 5.740 22.205 5.640 22.200 5.640 22.200 3.360 22.205 3.360 22.205 3.260 22.495 3.260 ;
      POLYGON 25.010 1.470 25.015 1.470 25.015 2.100 25.010 2.100 25.010 2.200 24.720 2.200 24.720 2.100 24.715 2.100 24.715 1.470 24.720 1.470 24.720 1.370 25.010 1.370 ;
      POLYGON 31.575 2.520 31.580 2.520 31.580 5.260 31.575 5.260 31.575 5.360 31.285 5.360 31.285 5.260 31.280 5.260 31.280 2.520 31.285 2.520 31.285 2.420 31.575 2.420 ;
      POLYGON 31.755 7.170 30.380 7.170 30.380 10.500 30.375 10.500 30.375 10.600 30.085 10.600 30.085 10.500 30.080 10.500 30.080 7.170 29.905 7.170 29.905 5.615 31.755 5.615 ;
      POLYGON 32.350 2.940 32.355 2.940 32.355 7.530 32.350 7.530 32.350 7.630 32.060 7.630 32.060 7.530 32.055 7.530 32.055 2.940 32.060 2.940 32.060 2.840 32.350 2.840 ;
      POLYGON 35.275 0.420 35.280 0.420 35.280 5.615 36.655 5.615 36.655 7.170 34.805 7.170 34.805 5.615 34.980 5.615 34.980 0.420 34.985 0.420 34.985 0.320 35.275 0.320 ;
      POLYGON 36.475 2.520 36.480 2.520 36.480 5.260 36.475 5.260 36.475 5.360 36.185 5.360 36.185 5.260 36.180 5.260 36.180 2.520 36.185 2.520 36.185 2.420 36.475 2.420 ;
      POLYGON 40.175 0.420 40.180 0.420 40.180 5.615 43.405 5.615 43.405 7.170 39.705 7.170 39.705 5.615 39.880 5.615 39.880 0.420 39.885 0.420 39.885 0.320 40.175 0.320 ;
      POLYGON 41.375 2.940 41.380 2.940 41.380 5.260 41.375 5.260 41.375 5.360 41.085 5.360 41.085 5.260 41.080 5.260 41.080 2.940 41.085 2.940 41.085 2.840 41.375 2.840 ;
      POLYGON 41.375 7.640 41.380 7.640 41.380 10.080 41.375 10.080 41.375 10.180 41.085 10.180 41.085 10.080 41.080 10.080 41.080 7.640 41.085 7.640 41.085 7.540 41.375 7.540 ;
      POLYGON 48.125 3.360 48.130 3.360 48.130 5.260 48.125 5.260 48.125 5.360 47.835 5.360 47.835 5.260 47.830 5.260 47.830 3.360 47.835 3.360 47.835 3.260 48.125 3.260 ;
      POLYGON 48.305 7.170 46.930 7.170 46.930 10.080 46.925 10.080 46.925 10.180 46.635 10.180 46.635 10.080 46.630 10.080 46.630 7.170 46.455 7.170 46.455 5.615 48.305 5.615 ;
      POLYGON 51.825 1.680 51.830 1.680 51.830 5.615 58.755 5.615 58.755 7.170 51.355 7.170 51.355 5.615 51.530 5.615 51.530 1.680 51.535 1.680 51.535 1.580 51.825 1.580 ;
      POLYGON 53.025 3.360 53.030 3.360 53.030 5.260 53.025 5.260 53.025 5.360 52.735 5.360 52.735 5.260 52.730 5.260 52.730 3.360 52.735 3.360 52.735 3.260 53.025 3.260 ;
      POLYGON 53.025 7.640 53.030 7.640 53.030 9.660 53.025 9.660 53.025 9.760 52.735 9.760 52.735 9.660 52.730 9.660 52.730 7.640 52.735 7.640 52.735 7.540 53.025 7.540 ;
      POLYGON 63.475 7.530 63.480 7.530 63.480 9.240 63.475 9.240 63.475 9.340 63.185 9.340 63.185 9.240 63.180 9.240 63.180 7.530 63.185 7.530 63.185 7.430 63.475 7.430 ;
      POLYGON 63.655 7.170 62.280 7.170 62.280 9.660 62.275 9.660 62.275 9.760 61.985 9.760 61.985 9.660 61.980 9.660 61.980 7.170 61.805 7.170 61.805 5.615 63.655 5.615 ;
      POLYGON 68.375 7.530 68.380 7.530 68.380 12.180 68.375 12.180 68.375 12.280 68.085 12.280 68.085 12.180 68.080 12.180 68.080 7.530 68.085 7.530 68.085 7.430 68.375 7.430 ;
      POLYGON 68.555 7.170 67.180 7.170 67.180 9.240 67.175 9.240 67.175 9.340 66.885 9.340 66.885 9.240 66.880 9.240 66.880 7.170 66.705 7.170 66.705 5.615 68.555 5.615 ;
  END
END fc_bias_1

END LIBRARY
