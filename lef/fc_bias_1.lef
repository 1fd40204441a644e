VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_bias_1 0 0 ;
  SIZE 70.080 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 70.080 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 70.080 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias, V_BE plus V_RE above VEE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 70.080 1.930 ;
    END
  END VB
  OBS
    LAYER Metal1 ;
      RECT 1.220 0.840 2.180 1.620 ;
      RECT 1.220 5.280 2.180 5.580 ;
      RECT 3.420 0.840 4.380 1.620 ;
      RECT 3.420 8.380 4.380 8.680 ;
      RECT 5.620 1.320 6.775 1.620 ;
      RECT 8.015 0.840 9.170 1.620 ;
      RECT 5.620 11.180 9.170 11.480 ;
      RECT 10.410 1.320 11.195 1.620 ;
      RECT 12.435 1.320 13.220 1.620 ;
      RECT 10.410 11.180 13.220 11.480 ;
      RECT 14.460 1.320 15.325 1.620 ;
      RECT 16.565 1.320 17.430 1.620 ;
      RECT 14.460 11.180 17.430 11.480 ;
      RECT 18.670 3.870 20.630 4.170 ;
      RECT 18.670 5.490 20.630 5.790 ;
      RECT 10.655 1.995 22.810 2.205 ;
      RECT 21.870 1.320 23.460 1.620 ;
      RECT 21.870 11.180 23.460 11.760 ;
      RECT 3.755 10.395 28.175 10.605 ;
      RECT 28.280 5.615 28.980 7.170 ;
      RECT 27.655 5.140 29.605 5.380 ;
      POLYGON 30.125 7.425 30.150 7.425 30.150 7.635 30.125 7.635 30.125 7.650 27.705 7.650 27.705 7.410 30.125 7.410 ;
      RECT 33.180 5.615 33.880 7.170 ;
      RECT 16.855 2.415 34.275 2.625 ;
      POLYGON 34.505 5.380 34.430 5.380 34.430 7.410 34.455 7.410 34.455 7.650 32.605 7.650 32.605 7.410 34.130 7.410 34.130 5.380 32.555 5.380 32.555 5.140 34.505 5.140 ;
      RECT 38.080 5.615 38.780 7.170 ;
      RECT 6.055 2.835 39.175 3.045 ;
      RECT 39.930 5.615 40.630 7.170 ;
      RECT 37.505 7.420 41.205 7.860 ;
      RECT 37.455 5.140 41.255 5.380 ;
      RECT 38.885 9.975 44.725 10.185 ;
      RECT 44.830 5.615 45.530 7.170 ;
      POLYGON 46.155 5.380 46.080 5.380 46.080 7.410 46.105 7.410 46.105 7.650 44.255 7.650 44.255 7.410 45.780 7.410 45.780 5.380 44.205 5.380 44.205 5.140 46.155 5.140 ;
      RECT 49.730 5.615 50.430 7.170 ;
      RECT 20.005 3.255 50.825 3.465 ;
      RECT 51.580 5.615 52.280 7.170 ;
      RECT 53.430 5.615 54.130 7.170 ;
      RECT 55.280 5.615 55.980 7.170 ;
      RECT 49.155 7.420 56.555 7.860 ;
      RECT 49.105 5.140 56.605 5.380 ;
      RECT 50.535 9.555 60.075 9.765 ;
      RECT 60.180 5.615 60.880 7.170 ;
      POLYGON 61.505 5.380 61.430 5.380 61.430 7.410 61.455 7.410 61.455 7.650 59.605 7.650 59.605 7.410 61.130 7.410 61.130 5.380 59.555 5.380 59.555 5.140 61.505 5.140 ;
      RECT 60.985 9.135 64.975 9.345 ;
      RECT 65.080 5.615 65.780 7.170 ;
      POLYGON 66.405 5.380 66.330 5.380 66.330 7.410 66.355 7.410 66.355 7.650 64.505 7.650 64.505 7.410 66.030 7.410 66.030 5.380 64.455 5.380 64.455 5.140 66.405 5.140 ;
    LAYER Metal2 ;
      POLYGON 1.845 1.680 1.850 1.680 1.850 5.430 1.845 5.430 1.845 5.530 1.555 5.530 1.555 5.430 1.550 5.430 1.550 1.680 1.555 1.680 1.555 1.580 1.845 1.580 ;
      POLYGON 4.045 8.530 4.050 8.530 4.050 10.500 4.045 10.500 4.045 10.600 3.755 10.600 3.755 10.500 3.750 10.500 3.750 8.530 3.755 8.530 3.755 8.430 4.045 8.430 ;
      POLYGON 6.345 1.470 6.350 1.470 6.350 2.940 6.345 2.940 6.345 3.040 6.055 3.040 6.055 2.940 6.045 2.940 6.045 1.470 6.055 1.470 6.055 1.370 6.345 1.370 ;
      POLYGON 10.945 1.470 10.950 1.470 10.950 2.100 10.945 2.100 10.945 2.200 10.655 2.200 10.655 2.100 10.650 2.100 10.650 1.470 10.655 1.470 10.655 1.370 10.945 1.370 ;
      POLYGON 12.975 1.470 12.980 1.470 12.980 2.940 12.975 2.940 12.975 3.040 12.685 3.040 12.685 2.940 12.680 2.940 12.680 1.470 12.685 1.470 12.685 1.370 12.975 1.370 ;
      POLYGON 15.035 1.470 15.040 1.470 15.040 2.100 15.035 2.100 15.035 2.200 14.745 2.200 14.745 2.100 14.740 2.100 14.740 1.470 14.745 1.470 14.745 1.370 15.035 1.370 ;
      POLYGON 17.145 1.470 17.150 1.470 17.150 2.520 17.145 2.520 17.145 2.620 16.855 2.620 16.855 2.520 16.850 2.520 16.850 1.470 16.855 1.470 16.855 1.370 17.145 1.370 ;
      POLYGON 19.295 2.100 19.300 2.100 19.300 4.020 19.295 4.020 19.295 4.120 19.005 4.120 19.005 4.020 19.000 4.020 19.000 2.100 19.005 2.100 19.005 2.000 19.295 2.000 ;
      POLYGON 20.295 3.360 20.300 3.360 20.300 5.640 20.295 5.640 20.295 5.740 20.005 5.740 20.005 5.640 20.000 5.640 20.000 3.360 20.005 3.360 20.005 3.260 20.295 3.260 ;
      POLYGON 22.810 1.470 22.815 1.470 22.815 2.100 22.810 2.100 22.810 2.200 22.520 2.200 22.520 2.100 22.515 2.100 22.515 1.470 22.520 1.470 22.520 1.370 22.810 1.370 ;
      POLYGON 29.375 2.520 29.380 2.520 29.380 5.260 29.375 5.260 29.375 5.360 29.085 5.360 29.085 5.260 29.080 5.260 29.080 2.520 29.085 2.520 29.085 2.420 29.375 2.420 ;
      POLYGON 29.555 7.170 28.180 7.170 28.180 10.500 28.175 10.500 28.175 10.600 27.885 10.600 27.885 10.500 27.880 10.500 27.880 7.170 27.705 7.170 27.705 5.615 29.555 5.615 ;
      POLYGON 30.150 2.940 30.155 2.940 30.155 7.530 30.150 7.530 30.150 7.630 29.860 7.630 29.860 7.530 29.855 7.530 29.855 2.940 29.860 2.940 29.860 2.840 30.150 2.840 ;
      POLYGON 33.075 0.420 33.080 0.420 33.080 5.615 34.455 5.615 34.455 7.170 32.605 7.170 32.605 5.615 32.780 5.615 32.780 0.420 32.785 0.420 32.785 0.320 33.075 0.320 ;
      POLYGON 34.275 2.520 34.280 2.520 34.280 5.260 34.275 5.260 34.275 5.360 33.985 5.360 33.985 5.260 33.980 5.260 33.980 2.520 33.985 2.520 33.985 2.420 34.275 2.420 ;
      POLYGON 37.975 0.420 37.980 0.420 37.980 5.615 41.205 5.615 41.205 7.170 37.505 7.170 37.505 5.615 37.680 5.615 37.680 0.420 37.685 0.420 37.685 0.320 37.975 0.320 ;
      POLYGON 39.175 2.940 39.180 2.940 39.180 5.260 39.175 5.260 39.175 5.360 38.885 5.360 38.885 5.260 38.880 5.260 38.880 2.940 38.885 2.940 38.885 2.840 39.175 2.840 ;
      POLYGON 39.175 7.640 39.180 7.640 39.180 10.080 39.175 10.080 39.175 10.180 38.885 10.180 38.885 10.080 38.880 10.080 38.880 7.640 38.885 7.640 38.885 7.540 39.175 7.540 ;
      POLYGON 45.925 3.360 45.930 3.360 45.930 5.260 45.925 5.260 45.925 5.360 45.635 5.360 45.635 5.260 45.630 5.260 45.630 3.360 45.635 3.360 45.635 3.260 45.925 3.260 ;
      POLYGON 46.105 7.170 44.730 7.170 44.730 10.080 44.725 10.080 44.725 10.180 44.435 10.180 44.435 10.080 44.430 10.080 44.430 7.170 44.255 7.170 44.255 5.615 46.105 5.615 ;
      POLYGON 49.625 1.680 49.630 1.680 49.630 5.615 56.555 5.615 56.555 7.170 49.155 7.170 49.155 5.615 49.330 5.615 49.330 1.680 49.335 1.680 49.335 1.580 49.625 1.580 ;
      POLYGON 50.825 3.360 50.830 3.360 50.830 5.260 50.825 5.260 50.825 5.360 50.535 5.360 50.535 5.260 50.530 5.260 50.530 3.360 50.535 3.360 50.535 3.260 50.825 3.260 ;
      POLYGON 50.825 7.640 50.830 7.640 50.830 9.660 50.825 9.660 50.825 9.760 50.535 9.760 50.535 9.660 50.530 9.660 50.530 7.640 50.535 7.640 50.535 7.540 50.825 7.540 ;
      POLYGON 61.275 7.530 61.280 7.530 61.280 9.240 61.275 9.240 61.275 9.340 60.985 9.340 60.985 9.240 60.980 9.240 60.980 7.530 60.985 7.530 60.985 7.430 61.275 7.430 ;
      POLYGON 61.455 7.170 60.080 7.170 60.080 9.660 60.075 9.660 60.075 9.760 59.785 9.760 59.785 9.660 59.780 9.660 59.780 7.170 59.605 7.170 59.605 5.615 61.455 5.615 ;
      POLYGON 66.175 7.530 66.180 7.530 66.180 12.180 66.175 12.180 66.175 12.280 65.885 12.280 65.885 12.180 65.880 12.180 65.880 7.530 65.885 7.530 65.885 7.430 66.175 7.430 ;
      POLYGON 66.355 7.170 64.980 7.170 64.980 9.240 64.975 9.240 64.975 9.340 64.685 9.340 64.685 9.240 64.680 9.240 64.680 7.170 64.505 7.170 64.505 5.615 66.355 5.615 ;
  END
END fc_bias_1

END LIBRARY
