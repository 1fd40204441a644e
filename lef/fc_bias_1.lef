VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_bias_1 0 0 ;
  SIZE 75.360 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 75.360 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 75.360 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias, V_BE plus V_RE above VEE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 75.360 1.930 ;
    END
  END VB
  OBS
    LAYER Metal1 ;
      RECT 1.220 0.840 2.180 1.620 ;
      RECT 3.420 1.320 4.380 1.620 ;
      RECT 1.220 5.580 4.380 5.880 ;
      RECT 5.620 0.840 6.395 1.620 ;
      RECT 5.620 8.380 6.395 8.680 ;
      RECT 7.635 1.320 8.790 1.620 ;
      RECT 10.030 0.840 11.185 1.620 ;
      RECT 7.635 11.180 11.185 11.480 ;
      RECT 12.425 1.320 13.210 1.620 ;
      RECT 14.450 1.320 15.235 1.620 ;
      RECT 12.425 11.180 15.235 11.480 ;
      RECT 16.475 1.320 17.140 1.620 ;
      RECT 18.380 1.320 19.045 1.620 ;
      RECT 16.475 11.180 19.045 11.480 ;
      RECT 20.285 3.870 22.245 4.170 ;
      RECT 20.285 5.660 22.245 5.960 ;
      RECT 12.675 1.995 24.425 2.205 ;
      RECT 23.485 1.320 25.075 1.620 ;
      RECT 23.485 11.180 25.075 11.760 ;
      RECT 5.865 10.395 29.790 10.605 ;
      RECT 29.895 5.615 30.595 7.170 ;
      RECT 29.270 5.140 31.220 5.380 ;
      POLYGON 31.830 7.425 31.855 7.425 31.855 7.635 31.830 7.635 31.830 7.650 29.320 7.650 29.320 7.410 31.830 7.410 ;
      RECT 34.795 5.615 35.495 7.170 ;
      RECT 18.565 2.415 35.890 2.625 ;
      POLYGON 36.120 5.380 36.015 5.380 36.015 7.410 36.070 7.410 36.070 7.650 34.220 7.650 34.220 7.410 35.715 7.410 35.715 5.380 34.170 5.380 34.170 5.140 36.120 5.140 ;
      RECT 39.695 5.615 40.395 7.170 ;
      RECT 8.065 2.835 40.790 3.045 ;
      RECT 41.545 5.615 42.245 7.170 ;
      RECT 39.120 7.420 42.820 7.860 ;
      RECT 39.070 5.140 42.870 5.380 ;
      RECT 40.500 9.975 46.340 10.185 ;
      RECT 46.445 5.615 47.145 7.170 ;
      POLYGON 47.770 5.380 47.665 5.380 47.665 7.410 47.720 7.410 47.720 7.650 45.870 7.650 45.870 7.410 47.365 7.410 47.365 5.380 45.820 5.380 45.820 5.140 47.770 5.140 ;
      RECT 51.345 5.615 52.045 7.170 ;
      RECT 21.620 3.255 52.440 3.465 ;
      RECT 53.195 5.615 53.895 7.170 ;
      RECT 55.045 5.615 55.745 7.170 ;
      RECT 56.895 5.615 57.595 7.170 ;
      RECT 50.770 7.420 58.170 7.860 ;
      RECT 50.720 5.140 58.220 5.380 ;
      RECT 52.150 9.555 61.690 9.765 ;
      RECT 61.795 5.615 62.495 7.170 ;
      RECT 63.645 5.615 64.345 7.170 ;
      POLYGON 64.970 5.380 63.015 5.380 63.015 7.420 64.920 7.420 64.920 7.860 61.220 7.860 61.220 7.420 62.715 7.420 62.715 5.380 61.170 5.380 61.170 5.140 64.970 5.140 ;
      RECT 62.600 9.135 68.440 9.345 ;
      RECT 68.545 5.615 69.245 7.170 ;
      RECT 70.395 5.615 71.095 7.170 ;
      POLYGON 71.720 5.380 69.765 5.380 69.765 7.420 71.670 7.420 71.670 7.860 67.970 7.860 67.970 7.420 69.465 7.420 69.465 5.380 67.920 5.380 67.920 5.140 71.720 5.140 ;
    LAYER Metal2 ;
      RECT 3.750 1.325 4.050 1.825 ;
      POLYGON 6.155 8.530 6.160 8.530 6.160 10.500 6.155 10.500 6.155 10.600 5.865 10.600 5.865 10.500 5.860 10.500 5.860 8.530 5.865 8.530 5.865 8.430 6.155 8.430 ;
      POLYGON 8.355 1.470 8.360 1.470 8.360 2.940 8.355 2.940 8.355 3.040 8.065 3.040 8.065 2.940 8.060 2.940 8.060 1.470 8.065 1.470 8.065 1.370 8.355 1.370 ;
      POLYGON 12.965 1.470 12.970 1.470 12.970 2.100 12.965 2.100 12.965 2.200 12.675 2.200 12.675 2.100 12.670 2.100 12.670 1.470 12.675 1.470 12.675 1.370 12.965 1.370 ;
      POLYGON 14.985 1.470 14.990 1.470 14.990 2.940 14.985 2.940 14.985 3.040 14.695 3.040 14.695 2.940 14.690 2.940 14.690 1.470 14.695 1.470 14.695 1.370 14.985 1.370 ;
      POLYGON 16.955 1.470 16.960 1.470 16.960 2.100 16.955 2.100 16.955 2.200 16.665 2.200 16.665 2.100 16.660 2.100 16.660 1.470 16.665 1.470 16.665 1.370 16.955 1.370 ;
      POLYGON 18.855 1.470 18.860 1.470 18.860 2.520 18.855 2.520 18.855 2.620 18.565 2.620 18.565 2.520 18.560 2.520 18.560 1.470 18.565 1.470 18.565 1.370 18.855 1.370 ;
      POLYGON 20.910 2.100 20.915 2.100 20.915 4.020 20.910 4.020 20.910 4.120 20.620 4.120 20.620 4.020 20.615 4.020 20.615 2.100 20.620 2.100 20.620 2.000 20.910 2.000 ;
      POLYGON 21.910 3.360 21.915 3.360 21.915 5.810 21.910 5.810 21.910 5.910 21.620 5.910 21.620 5.810 21.615 5.810 21.615 3.360 21.620 3.360 21.620 3.260 21.910 3.260 ;
      POLYGON 24.425 1.470 24.430 1.470 24.430 2.100 24.425 2.100 24.425 2.200 24.135 2.200 24.135 2.100 24.130 2.100 24.130 1.470 24.135 1.470 24.135 1.370 24.425 1.370 ;
      POLYGON 30.990 2.520 30.995 2.520 30.995 5.260 30.990 5.260 30.990 5.360 30.700 5.360 30.700 5.260 30.695 5.260 30.695 2.520 30.700 2.520 30.700 2.420 30.990 2.420 ;
      POLYGON 31.170 7.170 29.795 7.170 29.795 10.500 29.790 10.500 29.790 10.600 29.500 10.600 29.500 10.500 29.495 10.500 29.495 7.170 29.320 7.170 29.320 5.615 31.170 5.615 ;
      POLYGON 31.855 2.940 31.860 2.940 31.860 7.530 31.855 7.530 31.855 7.630 31.565 7.630 31.565 7.530 31.560 7.530 31.560 2.940 31.565 2.940 31.565 2.840 31.855 2.840 ;
      POLYGON 34.690 0.420 34.695 0.420 34.695 5.615 36.070 5.615 36.070 7.170 34.220 7.170 34.220 5.615 34.395 5.615 34.395 0.420 34.400 0.420 34.400 0.320 34.690 0.320 ;
      POLYGON 35.890 2.520 35.895 2.520 35.895 5.260 35.890 5.260 35.890 5.360 35.600 5.360 35.600 5.260 35.595 5.260 35.595 2.520 35.600 2.520 35.600 2.420 35.890 2.420 ;
      POLYGON 39.590 0.420 39.595 0.420 39.595 5.615 42.820 5.615 42.820 7.170 39.120 7.170 39.120 5.615 39.295 5.615 39.295 0.420 39.300 0.420 39.300 0.320 39.590 0.320 ;
      POLYGON 40.790 2.940 40.795 2.940 40.795 5.260 40.790 5.260 40.790 5.360 40.500 5.360 40.500 5.260 40.495 5.260 40.495 2.940 40.500 2.940 40.500 2.840 40.790 2.840 ;
      POLYGON 40.790 7.640 40.795 7.640 40.795 10.080 40.790 10.080 40.790 10.180 40.500 10.180 40.500 10.080 40.495 10.080 40.495 7.640 40.500 7.640 40.500 7.540 40.790 7.540 ;
      POLYGON 47.540 3.360 47.545 3.360 47.545 5.260 47.540 5.260 47.540 5.360 47.250 5.360 47.250 5.260 47.245 5.260 47.245 3.360 47.250 3.360 47.250 3.260 47.540 3.260 ;
      POLYGON 47.720 7.170 46.345 7.170 46.345 10.080 46.340 10.080 46.340 10.180 46.050 10.180 46.050 10.080 46.045 10.080 46.045 7.170 45.870 7.170 45.870 5.615 47.720 5.615 ;
      POLYGON 51.240 1.680 51.245 1.680 51.245 5.615 58.170 5.615 58.170 7.170 50.770 7.170 50.770 5.615 50.945 5.615 50.945 1.680 50.950 1.680 50.950 1.580 51.240 1.580 ;
      POLYGON 52.440 3.360 52.445 3.360 52.445 5.260 52.440 5.260 52.440 5.360 52.150 5.360 52.150 5.260 52.145 5.260 52.145 3.360 52.150 3.360 52.150 3.260 52.440 3.260 ;
      POLYGON 52.440 7.640 52.445 7.640 52.445 9.660 52.440 9.660 52.440 9.760 52.150 9.760 52.150 9.660 52.145 9.660 52.145 7.640 52.150 7.640 52.150 7.540 52.440 7.540 ;
      POLYGON 62.890 7.640 62.895 7.640 62.895 9.240 62.890 9.240 62.890 9.340 62.600 9.340 62.600 9.240 62.595 9.240 62.595 7.640 62.600 7.640 62.600 7.540 62.890 7.540 ;
      POLYGON 64.920 7.170 61.695 7.170 61.695 9.660 61.690 9.660 61.690 9.760 61.400 9.760 61.400 9.660 61.395 9.660 61.395 7.170 61.220 7.170 61.220 5.615 64.920 5.615 ;
      POLYGON 69.640 7.640 69.645 7.640 69.645 12.180 69.640 12.180 69.640 12.280 69.350 12.280 69.350 12.180 69.345 12.180 69.345 7.640 69.350 7.640 69.350 7.540 69.640 7.540 ;
      POLYGON 71.670 7.170 68.445 7.170 68.445 9.240 68.440 9.240 68.440 9.340 68.150 9.340 68.150 9.240 68.145 9.240 68.145 7.170 67.970 7.170 67.970 5.615 71.670 5.615 ;
  END
END fc_bias_1

END LIBRARY
