VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_mux2_1 0 0 ;
  SIZE 92.640 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 92.640 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 92.640 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias from fc_bias_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 92.640 1.930 ;
    END
  END VB
  PIN A
    # clock selected while S is low, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.040 1.745 44.280 4.765 ;
    END
  END A
  PIN A_N
    # complement of A, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 64.680 1.745 64.920 4.345 ;
    END
  END A_N
  PIN B
    # clock selected while S is high, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.840 1.745 49.080 4.765 ;
    END
  END B
  PIN B_N
    # complement of B, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 69.480 1.745 69.720 4.345 ;
    END
  END B_N
  PIN S
    # select, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 79.080 1.745 79.320 4.765 ;
    END
  END S
  PIN S_N
    # select complement, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.480 1.745 33.720 4.765 ;
    END
  END S_N
  PIN Y
    # output, C-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 61.320 1.745 61.560 4.765 ;
    END
  END Y
  PIN Y_N
    # output complement, C-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.320 1.745 49.560 4.345 ;
    END
  END Y_N
  OBS
    LAYER Metal1 ;
      RECT 1.420 0.840 3.380 1.620 ;
      RECT 1.420 6.760 3.380 7.060 ;
      RECT 2.255 11.235 8.305 11.445 ;
      RECT 8.200 5.615 8.900 7.170 ;
      RECT 7.625 7.410 9.475 7.650 ;
      RECT 7.575 5.140 9.525 5.380 ;
      RECT 8.975 11.235 13.105 11.445 ;
      RECT 13.100 5.615 13.800 7.170 ;
      POLYGON 14.425 5.380 14.320 5.380 14.320 7.410 14.375 7.410 14.375 7.650 12.525 7.650 12.525 7.410 14.020 7.410 14.020 5.380 12.475 5.380 12.475 5.140 14.425 5.140 ;
      RECT 18.970 0.840 19.430 1.620 ;
      RECT 18.970 11.180 21.350 11.480 ;
      RECT 20.890 1.320 23.270 1.620 ;
      RECT 22.810 11.180 25.190 11.480 ;
      RECT 24.730 1.320 27.110 1.620 ;
      RECT 26.650 11.180 27.110 11.480 ;
      RECT 31.930 5.615 32.630 7.170 ;
      RECT 31.355 7.410 33.205 7.650 ;
      RECT 31.305 5.140 33.255 5.380 ;
      RECT 32.495 4.515 33.745 4.725 ;
      RECT 36.830 5.615 37.530 7.170 ;
      RECT 36.255 7.410 38.105 7.650 ;
      RECT 36.205 5.140 39.025 5.380 ;
      RECT 26.735 9.975 39.025 10.185 ;
      RECT 41.730 5.615 42.430 7.170 ;
      RECT 41.105 5.140 43.055 5.380 ;
      RECT 41.155 7.410 43.825 7.650 ;
      RECT 42.575 4.515 44.305 4.725 ;
      RECT 46.630 5.615 47.330 7.170 ;
      RECT 46.005 5.140 47.955 5.380 ;
      RECT 46.055 7.410 48.625 7.650 ;
      RECT 47.375 4.515 49.105 4.725 ;
      RECT 43.535 4.095 52.945 4.305 ;
      RECT 52.300 1.320 54.260 1.620 ;
      RECT 52.300 7.260 54.260 7.560 ;
      RECT 55.660 1.320 57.620 1.620 ;
      RECT 55.660 7.260 57.620 7.560 ;
      RECT 37.775 11.235 62.545 11.445 ;
      RECT 62.440 5.615 63.140 7.170 ;
      RECT 61.815 5.140 63.765 5.380 ;
      RECT 61.865 7.410 64.465 7.650 ;
      RECT 63.215 4.095 64.945 4.305 ;
      RECT 67.340 5.615 68.040 7.170 ;
      RECT 66.715 5.140 68.665 5.380 ;
      RECT 56.015 4.515 69.265 4.725 ;
      RECT 66.765 7.410 69.265 7.650 ;
      RECT 68.015 4.095 69.745 4.305 ;
      RECT 13.775 10.395 72.145 10.605 ;
      RECT 72.240 5.615 72.940 7.170 ;
      RECT 46.415 10.815 73.105 11.025 ;
      RECT 71.665 7.410 73.515 7.650 ;
      RECT 71.615 5.140 74.065 5.380 ;
      RECT 77.140 5.615 77.840 7.170 ;
      RECT 76.565 7.410 78.415 7.650 ;
      RECT 76.515 5.140 78.465 5.380 ;
      RECT 78.095 4.515 79.345 4.725 ;
      RECT 82.810 0.840 83.270 1.620 ;
      RECT 82.810 11.180 85.190 11.480 ;
      RECT 84.730 1.320 87.110 1.620 ;
      RECT 86.650 11.180 89.030 11.480 ;
      RECT 73.775 10.395 90.865 10.605 ;
      RECT 88.570 1.320 90.950 1.620 ;
      RECT 90.490 11.180 90.950 11.480 ;
    LAYER Metal2 ;
      RECT 2.280 6.765 2.520 11.485 ;
      RECT 9.000 1.535 9.240 5.405 ;
      RECT 9.000 7.385 9.240 11.485 ;
      POLYGON 9.475 7.170 8.280 7.170 8.280 11.485 8.040 11.485 8.040 7.170 7.625 7.170 7.625 5.615 9.475 5.615 ;
      RECT 13.800 7.385 14.040 10.645 ;
      POLYGON 14.375 7.170 13.080 7.170 13.080 11.485 12.840 11.485 12.840 7.170 12.525 7.170 12.525 5.615 14.375 5.615 ;
      RECT 26.760 9.935 27.000 11.475 ;
      RECT 32.520 4.475 32.760 5.405 ;
      RECT 32.520 7.385 32.760 12.325 ;
      POLYGON 33.205 7.170 31.800 7.170 31.800 10.225 31.560 10.225 31.560 7.170 31.355 7.170 31.355 5.615 33.205 5.615 ;
      RECT 37.800 7.385 38.040 11.485 ;
      POLYGON 38.105 7.170 36.600 7.170 36.600 10.645 36.360 10.645 36.360 7.170 36.255 7.170 36.255 5.615 38.105 5.615 ;
      RECT 38.760 5.115 39.000 10.225 ;
      RECT 42.600 4.475 42.840 5.405 ;
      POLYGON 43.005 7.170 41.880 7.170 41.880 11.485 41.640 11.485 41.640 7.170 41.155 7.170 41.155 5.615 43.005 5.615 ;
      RECT 43.560 4.055 43.800 7.675 ;
      RECT 47.400 4.475 47.640 5.405 ;
      POLYGON 47.905 7.170 46.680 7.170 46.680 11.065 46.440 11.065 46.440 7.170 46.055 7.170 46.055 5.615 47.905 5.615 ;
      RECT 48.360 4.055 48.600 7.675 ;
      RECT 52.680 1.325 52.920 4.345 ;
      RECT 53.640 7.265 53.880 12.325 ;
      RECT 56.040 1.325 56.280 4.765 ;
      RECT 57.000 7.265 57.240 12.325 ;
      RECT 63.240 4.055 63.480 5.405 ;
      POLYGON 63.715 7.170 62.520 7.170 62.520 11.485 62.280 11.485 62.280 7.170 61.865 7.170 61.865 5.615 63.715 5.615 ;
      RECT 64.200 4.475 64.440 7.675 ;
      RECT 68.040 4.055 68.280 5.405 ;
      POLYGON 68.615 7.170 67.320 7.170 67.320 11.065 67.080 11.065 67.080 7.170 66.765 7.170 66.765 5.615 68.615 5.615 ;
      RECT 69.000 4.475 69.240 7.675 ;
      RECT 72.840 7.385 73.080 11.065 ;
      POLYGON 73.515 7.170 72.120 7.170 72.120 10.645 71.880 10.645 71.880 7.170 71.665 7.170 71.665 5.615 73.515 5.615 ;
      RECT 73.800 5.115 74.040 10.645 ;
      RECT 78.120 4.475 78.360 5.405 ;
      RECT 78.120 7.385 78.360 12.325 ;
      POLYGON 78.415 7.170 76.920 7.170 76.920 10.645 76.680 10.645 76.680 7.170 76.565 7.170 76.565 5.615 78.415 5.615 ;
      RECT 90.600 10.355 90.840 11.475 ;
  END
END fc_mux2_1

END LIBRARY
