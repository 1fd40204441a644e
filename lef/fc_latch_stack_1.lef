VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_latch_stack_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_latch_stack_1 0 0 ;
  SIZE 118.560 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 118.560 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 118.560 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias from fc_bias_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 118.560 1.930 ;
    END
  END VB
  PIN D
    # data, E-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 76.680 1.745 76.920 3.085 ;
    END
  END D
  PIN D_N
    # data complement, E-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 81.480 1.745 81.720 2.665 ;
    END
  END D_N
  PIN CK
    # clock, E-level, transparent while high
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.440 1.745 10.680 4.345 ;
    END
  END CK
  PIN CK_N
    # clock complement, E-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.520 1.745 20.760 3.925 ;
    END
  END CK_N
  PIN Q
    # output, E-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 81.960 1.745 82.200 4.765 ;
    END
  END Q
  PIN Q_N
    # output complement, E-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 86.280 1.745 86.520 3.925 ;
    END
  END Q_N
  OBS
    LAYER Metal1 ;
      RECT 1.690 0.840 2.150 1.620 ;
      RECT 3.610 1.320 4.070 1.620 ;
      RECT 1.690 11.180 4.070 11.480 ;
      RECT 8.890 5.615 9.590 7.170 ;
      RECT 8.315 7.410 10.165 7.650 ;
      RECT 8.265 5.140 10.215 5.380 ;
      RECT 9.455 4.095 10.705 4.305 ;
      RECT 13.790 5.615 14.490 7.170 ;
      POLYGON 15.115 5.380 15.010 5.380 15.010 7.410 15.065 7.410 15.065 7.650 13.215 7.650 13.215 7.410 14.710 7.410 14.710 5.380 13.165 5.380 13.165 5.140 15.115 5.140 ;
      RECT 18.690 5.615 19.390 7.170 ;
      RECT 9.455 11.235 19.825 11.445 ;
      RECT 18.115 7.410 19.965 7.650 ;
      RECT 18.065 5.140 20.015 5.380 ;
      RECT 19.535 3.675 20.785 3.885 ;
      RECT 24.250 0.840 24.710 1.620 ;
      RECT 26.170 1.320 26.630 1.620 ;
      RECT 24.250 11.180 26.630 11.480 ;
      RECT 28.300 0.840 30.260 1.620 ;
      RECT 28.300 6.760 30.260 7.060 ;
      RECT 35.080 5.615 35.780 7.170 ;
      RECT 3.695 4.515 36.145 4.725 ;
      RECT 34.505 7.410 36.355 7.650 ;
      RECT 34.455 5.140 36.405 5.380 ;
      RECT 29.135 11.235 39.985 11.445 ;
      RECT 39.980 5.615 40.680 7.170 ;
      RECT 39.405 7.410 41.255 7.650 ;
      RECT 39.355 5.140 41.305 5.380 ;
      RECT 34.895 10.815 44.785 11.025 ;
      RECT 44.880 5.615 45.580 7.170 ;
      RECT 18.575 4.095 45.745 4.305 ;
      RECT 44.305 7.410 46.155 7.650 ;
      RECT 44.255 5.140 46.205 5.380 ;
      RECT 49.780 5.615 50.480 7.170 ;
      RECT 49.155 5.140 51.105 5.380 ;
      RECT 49.205 7.410 51.985 7.650 ;
      RECT 54.680 5.615 55.380 7.170 ;
      RECT 54.055 5.140 56.005 5.380 ;
      RECT 54.105 7.410 56.785 7.650 ;
      RECT 59.580 5.615 60.280 7.170 ;
      RECT 58.955 5.140 60.905 5.380 ;
      RECT 59.005 7.410 61.585 7.650 ;
      RECT 45.455 11.235 64.465 11.445 ;
      RECT 64.480 5.615 65.180 7.170 ;
      RECT 63.855 5.140 65.805 5.380 ;
      RECT 63.905 7.410 66.385 7.650 ;
      RECT 69.380 5.615 70.080 7.170 ;
      RECT 68.755 5.140 70.705 5.380 ;
      RECT 68.805 7.410 71.185 7.650 ;
      RECT 74.280 5.615 74.980 7.170 ;
      RECT 73.655 5.140 75.605 5.380 ;
      RECT 73.705 7.410 76.465 7.650 ;
      RECT 79.180 5.615 79.880 7.170 ;
      RECT 69.935 2.835 80.305 3.045 ;
      RECT 78.555 5.140 80.505 5.380 ;
      RECT 78.605 7.410 81.265 7.650 ;
      RECT 35.855 10.395 84.145 10.605 ;
      RECT 84.080 5.615 84.780 7.170 ;
      RECT 75.215 2.415 85.105 2.625 ;
      RECT 83.455 5.140 85.405 5.380 ;
      RECT 83.505 7.410 86.065 7.650 ;
      RECT 89.740 1.320 91.700 1.620 ;
      RECT 89.740 7.530 91.700 7.830 ;
      RECT 93.100 1.320 95.060 1.620 ;
      RECT 93.100 7.530 95.060 7.830 ;
      RECT 99.880 5.615 100.580 7.170 ;
      RECT 56.495 3.255 100.945 3.465 ;
      RECT 99.305 7.410 101.155 7.650 ;
      RECT 99.255 5.140 101.205 5.380 ;
      RECT 104.780 5.615 105.480 7.170 ;
      RECT 51.695 4.095 105.745 4.305 ;
      RECT 104.205 7.410 106.055 7.650 ;
      RECT 104.155 5.140 106.105 5.380 ;
      RECT 110.650 0.840 111.110 1.620 ;
      RECT 50.735 4.515 112.945 4.725 ;
      RECT 112.570 1.320 113.030 1.620 ;
      RECT 110.650 11.180 113.030 11.480 ;
      RECT 114.490 0.840 114.950 1.620 ;
      RECT 55.535 3.675 116.785 3.885 ;
      RECT 116.410 1.320 116.870 1.620 ;
      RECT 114.490 11.180 116.870 11.480 ;
    LAYER Metal2 ;
      RECT 3.720 1.325 3.960 4.765 ;
      POLYGON 8.760 5.615 10.165 5.615 10.165 7.170 8.315 7.170 8.315 5.615 8.520 5.615 8.520 4.475 8.760 4.475 ;
      RECT 9.480 4.055 9.720 5.405 ;
      RECT 9.480 7.385 9.720 11.485 ;
      RECT 14.760 7.385 15.000 12.325 ;
      POLYGON 15.065 7.170 13.560 7.170 13.560 11.485 13.320 11.485 13.320 7.170 13.215 7.170 13.215 5.615 15.065 5.615 ;
      POLYGON 18.840 5.615 19.965 5.615 19.965 7.170 18.115 7.170 18.115 5.615 18.600 5.615 18.600 4.055 18.840 4.055 ;
      RECT 19.560 3.635 19.800 5.405 ;
      RECT 19.560 7.385 19.800 11.485 ;
      RECT 26.280 1.325 26.520 4.345 ;
      RECT 29.160 6.765 29.400 11.485 ;
      RECT 35.880 4.475 36.120 5.405 ;
      RECT 35.880 7.385 36.120 10.645 ;
      POLYGON 36.355 7.170 35.160 7.170 35.160 11.065 34.920 11.065 34.920 7.170 34.505 7.170 34.505 5.615 36.355 5.615 ;
      RECT 40.680 1.535 40.920 5.405 ;
      RECT 40.680 7.385 40.920 11.065 ;
      POLYGON 41.255 7.170 39.960 7.170 39.960 11.485 39.720 11.485 39.720 7.170 39.405 7.170 39.405 5.615 41.255 5.615 ;
      RECT 45.480 4.055 45.720 5.405 ;
      RECT 45.480 7.385 45.720 11.485 ;
      POLYGON 46.155 7.170 44.760 7.170 44.760 11.065 44.520 11.065 44.520 7.170 44.305 7.170 44.305 5.615 46.155 5.615 ;
      RECT 50.760 4.475 51.000 5.405 ;
      POLYGON 51.055 7.170 49.560 7.170 49.560 11.485 49.320 11.485 49.320 7.170 49.205 7.170 49.205 5.615 51.055 5.615 ;
      RECT 51.720 4.055 51.960 7.675 ;
      RECT 55.560 3.635 55.800 5.405 ;
      POLYGON 55.955 7.170 54.840 7.170 54.840 11.485 54.600 11.485 54.600 7.170 54.105 7.170 54.105 5.615 55.955 5.615 ;
      RECT 56.520 3.215 56.760 7.675 ;
      RECT 60.360 4.475 60.600 5.405 ;
      POLYGON 60.855 7.170 59.640 7.170 59.640 11.485 59.400 11.485 59.400 7.170 59.005 7.170 59.005 5.615 60.855 5.615 ;
      RECT 61.320 4.055 61.560 7.675 ;
      RECT 65.160 3.635 65.400 5.405 ;
      POLYGON 65.755 7.170 64.440 7.170 64.440 11.485 64.200 11.485 64.200 7.170 63.905 7.170 63.905 5.615 65.755 5.615 ;
      RECT 66.120 3.215 66.360 7.675 ;
      RECT 69.960 2.795 70.200 5.405 ;
      POLYGON 70.655 7.170 69.240 7.170 69.240 10.645 69.000 10.645 69.000 7.170 68.805 7.170 68.805 5.615 70.655 5.615 ;
      RECT 70.920 4.055 71.160 7.675 ;
      RECT 75.240 2.375 75.480 5.405 ;
      POLYGON 75.555 7.170 74.040 7.170 74.040 10.645 73.800 10.645 73.800 7.170 73.705 7.170 73.705 5.615 75.555 5.615 ;
      RECT 76.200 3.215 76.440 7.675 ;
      RECT 80.040 2.795 80.280 5.405 ;
      POLYGON 80.455 7.170 79.320 7.170 79.320 10.645 79.080 10.645 79.080 7.170 78.605 7.170 78.605 5.615 80.455 5.615 ;
      RECT 81.000 4.055 81.240 7.675 ;
      RECT 84.840 2.375 85.080 5.405 ;
      POLYGON 85.355 7.170 84.120 7.170 84.120 10.645 83.880 10.645 83.880 7.170 83.505 7.170 83.505 5.615 85.355 5.615 ;
      RECT 85.800 3.215 86.040 7.675 ;
      RECT 90.120 1.325 90.360 3.505 ;
      RECT 91.080 7.535 91.320 12.325 ;
      RECT 93.480 1.325 93.720 4.345 ;
      RECT 94.440 7.535 94.680 12.325 ;
      POLYGON 99.960 5.615 101.155 5.615 101.155 7.170 99.305 7.170 99.305 5.615 99.720 5.615 99.720 4.475 99.960 4.475 ;
      RECT 100.680 3.215 100.920 5.405 ;
      RECT 100.680 7.385 100.920 12.325 ;
      POLYGON 104.760 5.615 106.055 5.615 106.055 7.170 104.205 7.170 104.205 5.615 104.520 5.615 104.520 3.635 104.760 3.635 ;
      RECT 105.480 4.055 105.720 5.405 ;
      RECT 105.480 7.385 105.720 12.325 ;
      RECT 112.680 1.325 112.920 4.765 ;
      RECT 116.520 1.325 116.760 3.925 ;
  END
END fc_latch_stack_1

END LIBRARY
