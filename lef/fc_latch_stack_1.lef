VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_latch_stack_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_latch_stack_1 0 0 ;
  SIZE 118.080 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 118.080 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 118.080 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias from fc_bias_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 118.080 1.930 ;
    END
  END VB
  PIN D
    # data, E-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 71.880 1.745 72.120 3.085 ;
    END
  END D
  PIN D_N
    # data complement, E-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 81.960 1.745 82.200 3.085 ;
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
        RECT 22.440 1.745 22.680 3.925 ;
    END
  END CK_N
  PIN Q
    # output, E-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 90.120 1.745 90.360 4.765 ;
    END
  END Q
  PIN Q_N
    # output complement, E-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 94.920 1.745 95.160 3.925 ;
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
      RECT 15.640 5.615 16.340 7.170 ;
      POLYGON 16.965 5.380 15.010 5.380 15.010 7.420 16.915 7.420 16.915 7.860 13.215 7.860 13.215 7.420 14.710 7.420 14.710 5.380 13.165 5.380 13.165 5.140 16.965 5.140 ;
      RECT 20.540 5.615 21.240 7.170 ;
      RECT 9.455 11.235 21.745 11.445 ;
      RECT 19.965 7.410 21.815 7.650 ;
      RECT 19.915 5.140 21.865 5.380 ;
      RECT 21.455 3.675 22.705 3.885 ;
      RECT 26.170 0.840 26.630 1.620 ;
      RECT 28.090 1.320 28.550 1.620 ;
      RECT 26.170 11.180 28.550 11.480 ;
      RECT 30.220 0.840 32.180 1.620 ;
      RECT 30.220 6.760 32.180 7.060 ;
      RECT 37.000 5.615 37.700 7.170 ;
      RECT 38.850 5.615 39.550 7.170 ;
      RECT 3.695 4.515 39.985 4.725 ;
      RECT 36.425 7.420 40.125 7.860 ;
      RECT 36.375 5.140 40.175 5.380 ;
      RECT 31.055 11.235 43.825 11.445 ;
      RECT 43.750 5.615 44.450 7.170 ;
      RECT 43.175 7.410 45.025 7.650 ;
      RECT 43.125 5.140 45.075 5.380 ;
      RECT 36.815 10.815 48.625 11.025 ;
      RECT 48.650 5.615 49.350 7.170 ;
      RECT 50.500 5.615 51.200 7.170 ;
      RECT 20.015 4.095 51.505 4.305 ;
      RECT 48.075 7.420 51.775 7.860 ;
      RECT 48.025 5.140 51.825 5.380 ;
      RECT 55.400 5.615 56.100 7.170 ;
      RECT 57.250 5.615 57.950 7.170 ;
      RECT 54.775 5.140 58.575 5.380 ;
      RECT 54.825 7.420 59.185 7.860 ;
      RECT 51.215 11.235 62.065 11.445 ;
      RECT 62.150 5.615 62.850 7.170 ;
      RECT 64.000 5.615 64.700 7.170 ;
      RECT 61.525 5.140 65.325 5.380 ;
      RECT 61.575 7.420 65.905 7.860 ;
      RECT 68.900 5.615 69.600 7.170 ;
      RECT 68.275 5.140 70.225 5.380 ;
      RECT 68.325 7.410 70.705 7.650 ;
      RECT 73.800 5.615 74.500 7.170 ;
      RECT 69.455 2.835 75.025 3.045 ;
      RECT 73.175 5.140 75.125 5.380 ;
      RECT 73.225 7.410 75.985 7.650 ;
      RECT 78.700 5.615 79.400 7.170 ;
      RECT 78.075 5.140 80.025 5.380 ;
      RECT 78.125 7.410 80.785 7.650 ;
      RECT 39.695 10.395 83.665 10.605 ;
      RECT 83.600 5.615 84.300 7.170 ;
      RECT 79.535 2.835 84.625 3.045 ;
      RECT 82.975 5.140 84.925 5.380 ;
      RECT 83.025 7.410 85.585 7.650 ;
      RECT 89.260 1.320 91.220 1.620 ;
      RECT 89.260 7.530 91.220 7.830 ;
      RECT 92.620 1.320 94.580 1.620 ;
      RECT 92.620 7.530 94.580 7.830 ;
      RECT 99.400 5.615 100.100 7.170 ;
      RECT 65.615 3.255 100.465 3.465 ;
      RECT 98.825 7.410 100.675 7.650 ;
      RECT 98.775 5.140 100.725 5.380 ;
      RECT 104.300 5.615 105.000 7.170 ;
      RECT 58.895 4.095 105.265 4.305 ;
      RECT 103.725 7.410 105.575 7.650 ;
      RECT 103.675 5.140 105.625 5.380 ;
      RECT 110.170 0.840 110.630 1.620 ;
      RECT 57.935 4.515 112.465 4.725 ;
      RECT 112.090 1.320 112.550 1.620 ;
      RECT 110.170 11.180 112.550 11.480 ;
      RECT 114.010 0.840 114.470 1.620 ;
      RECT 64.655 3.675 116.305 3.885 ;
      RECT 115.930 1.320 116.390 1.620 ;
      RECT 114.010 11.180 116.390 11.480 ;
    LAYER Metal2 ;
      RECT 3.720 1.325 3.960 4.765 ;
      POLYGON 8.760 5.615 10.165 5.615 10.165 7.170 8.315 7.170 8.315 5.615 8.520 5.615 8.520 4.475 8.760 4.475 ;
      RECT 9.480 4.055 9.720 5.405 ;
      RECT 9.480 7.385 9.720 11.485 ;
      RECT 16.200 7.495 16.440 12.325 ;
      POLYGON 16.915 7.170 13.560 7.170 13.560 11.485 13.320 11.485 13.320 7.170 13.215 7.170 13.215 5.615 16.915 5.615 ;
      POLYGON 20.280 5.615 21.815 5.615 21.815 7.170 19.965 7.170 19.965 5.615 20.040 5.615 20.040 4.055 20.280 4.055 ;
      RECT 21.480 3.635 21.720 5.405 ;
      RECT 21.480 7.385 21.720 11.485 ;
      RECT 28.200 1.325 28.440 4.345 ;
      RECT 31.080 6.765 31.320 11.485 ;
      RECT 39.720 4.475 39.960 5.405 ;
      RECT 39.720 7.495 39.960 10.645 ;
      POLYGON 40.125 7.170 37.080 7.170 37.080 11.065 36.840 11.065 36.840 7.170 36.425 7.170 36.425 5.615 40.125 5.615 ;
      RECT 44.520 1.535 44.760 5.405 ;
      RECT 44.520 7.385 44.760 11.065 ;
      POLYGON 45.025 7.170 43.800 7.170 43.800 11.485 43.560 11.485 43.560 7.170 43.175 7.170 43.175 5.615 45.025 5.615 ;
      RECT 51.240 4.055 51.480 5.405 ;
      RECT 51.240 7.495 51.480 11.485 ;
      POLYGON 51.775 7.170 48.600 7.170 48.600 11.065 48.360 11.065 48.360 7.170 48.075 7.170 48.075 5.615 51.775 5.615 ;
      RECT 57.960 4.475 58.200 5.405 ;
      POLYGON 58.525 7.170 55.320 7.170 55.320 11.485 55.080 11.485 55.080 7.170 54.825 7.170 54.825 5.615 58.525 5.615 ;
      RECT 58.920 4.055 59.160 7.785 ;
      RECT 64.680 3.635 64.920 5.405 ;
      POLYGON 65.275 7.170 62.040 7.170 62.040 11.485 61.800 11.485 61.800 7.170 61.575 7.170 61.575 5.615 65.275 5.615 ;
      RECT 65.640 3.215 65.880 7.785 ;
      RECT 69.480 2.795 69.720 5.405 ;
      POLYGON 70.175 7.170 68.760 7.170 68.760 10.645 68.520 10.645 68.520 7.170 68.325 7.170 68.325 5.615 70.175 5.615 ;
      RECT 70.440 4.055 70.680 7.675 ;
      RECT 74.760 2.795 75.000 5.405 ;
      POLYGON 75.075 7.170 73.560 7.170 73.560 10.645 73.320 10.645 73.320 7.170 73.225 7.170 73.225 5.615 75.075 5.615 ;
      RECT 75.720 4.055 75.960 7.675 ;
      RECT 79.560 2.795 79.800 5.405 ;
      POLYGON 79.975 7.170 78.840 7.170 78.840 10.645 78.600 10.645 78.600 7.170 78.125 7.170 78.125 5.615 79.975 5.615 ;
      RECT 80.520 3.215 80.760 7.675 ;
      RECT 84.360 2.795 84.600 5.405 ;
      POLYGON 84.875 7.170 83.640 7.170 83.640 10.645 83.400 10.645 83.400 7.170 83.025 7.170 83.025 5.615 84.875 5.615 ;
      RECT 85.320 3.215 85.560 7.675 ;
      RECT 89.640 1.325 89.880 3.505 ;
      RECT 90.600 7.535 90.840 12.325 ;
      RECT 93.000 1.325 93.240 4.345 ;
      RECT 93.960 7.535 94.200 12.325 ;
      POLYGON 99.480 5.615 100.675 5.615 100.675 7.170 98.825 7.170 98.825 5.615 99.240 5.615 99.240 4.475 99.480 4.475 ;
      RECT 100.200 3.215 100.440 5.405 ;
      RECT 100.200 7.385 100.440 12.325 ;
      POLYGON 104.280 5.615 105.575 5.615 105.575 7.170 103.725 7.170 103.725 5.615 104.040 5.615 104.040 3.635 104.280 3.635 ;
      RECT 105.000 4.055 105.240 5.405 ;
      RECT 105.000 7.385 105.240 12.325 ;
      RECT 112.200 1.325 112.440 4.765 ;
      RECT 116.040 1.325 116.280 3.925 ;
  END
END fc_latch_stack_1

END LIBRARY
