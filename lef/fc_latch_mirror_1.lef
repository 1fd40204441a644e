VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_latch_mirror_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_latch_mirror_1 0 0 ;
  SIZE 175.680 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 175.680 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 175.680 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias from fc_bias_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 175.680 1.930 ;
    END
  END VB
  PIN D
    # data, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 83.880 1.745 84.120 4.765 ;
    END
  END D
  PIN D_N
    # data complement, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 98.760 1.745 99.000 4.765 ;
    END
  END D_N
  PIN CK
    # clock, C-level, transparent while high
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 54.600 11.145 54.840 11.745 ;
    END
  END CK
  PIN CK_N
    # clock complement, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 148.680 11.145 148.920 11.745 ;
    END
  END CK_N
  PIN Q
    # output, C-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 106.920 1.745 107.160 3.505 ;
    END
  END Q
  PIN Q_N
    # output complement, C-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 100.200 1.745 100.440 4.345 ;
    END
  END Q_N
  OBS
    LAYER Metal1 ;
      RECT 1.420 0.840 3.380 1.620 ;
      RECT 1.420 6.760 3.380 7.060 ;
      RECT 4.780 0.840 6.740 1.620 ;
      RECT 4.780 6.760 6.740 7.060 ;
      RECT 2.255 11.235 11.665 11.445 ;
      RECT 11.560 5.615 12.260 7.170 ;
      RECT 10.985 7.410 12.835 7.650 ;
      RECT 10.935 5.140 12.885 5.380 ;
      RECT 5.615 10.815 16.465 11.025 ;
      RECT 16.460 5.615 17.160 7.170 ;
      RECT 15.885 7.410 17.735 7.650 ;
      RECT 15.835 5.140 17.785 5.380 ;
      RECT 12.335 11.235 23.665 11.445 ;
      RECT 22.060 1.320 24.020 1.620 ;
      RECT 22.060 6.760 24.020 7.060 ;
      RECT 25.690 0.840 26.150 1.620 ;
      RECT 25.690 11.180 28.070 11.480 ;
      RECT 27.610 1.320 29.990 1.620 ;
      RECT 29.530 11.180 31.910 11.480 ;
      RECT 31.450 1.320 33.830 1.620 ;
      RECT 33.370 11.180 33.830 11.480 ;
      RECT 35.500 1.320 37.460 1.620 ;
      RECT 35.500 4.180 37.460 4.480 ;
      RECT 38.860 1.320 40.820 1.620 ;
      RECT 38.860 4.180 40.820 4.480 ;
      RECT 42.220 1.320 44.180 1.620 ;
      RECT 42.220 4.180 44.180 4.480 ;
      RECT 45.580 1.320 47.540 1.620 ;
      RECT 45.580 4.180 47.540 4.480 ;
      RECT 52.360 5.615 53.060 7.170 ;
      RECT 51.785 7.410 53.635 7.650 ;
      RECT 51.735 5.140 54.385 5.380 ;
      RECT 54.095 11.235 54.865 11.445 ;
      RECT 35.855 3.255 57.265 3.465 ;
      RECT 57.260 5.615 57.960 7.170 ;
      POLYGON 58.585 5.380 58.480 5.380 58.480 7.410 58.535 7.410 58.535 7.650 56.685 7.650 56.685 7.410 58.180 7.410 58.180 5.380 56.635 5.380 56.635 5.140 58.585 5.140 ;
      RECT 39.215 2.835 62.065 3.045 ;
      RECT 62.160 5.615 62.860 7.170 ;
      RECT 61.585 7.410 63.435 7.650 ;
      RECT 61.535 5.140 63.985 5.380 ;
      RECT 42.575 2.415 66.865 2.625 ;
      RECT 67.060 5.615 67.760 7.170 ;
      RECT 66.485 7.410 68.335 7.650 ;
      RECT 66.435 5.140 69.265 5.380 ;
      RECT 45.935 1.995 72.145 2.205 ;
      RECT 71.960 5.615 72.660 7.170 ;
      RECT 71.385 7.410 73.235 7.650 ;
      RECT 71.335 5.140 74.065 5.380 ;
      RECT 33.455 10.395 74.065 10.605 ;
      RECT 76.860 5.615 77.560 7.170 ;
      RECT 76.235 5.140 78.185 5.380 ;
      RECT 76.285 7.410 78.865 7.650 ;
      RECT 81.760 5.615 82.460 7.170 ;
      RECT 81.135 5.140 83.085 5.380 ;
      RECT 81.185 7.410 83.665 7.650 ;
      RECT 86.660 5.615 87.360 7.170 ;
      RECT 77.615 4.515 87.505 4.725 ;
      RECT 86.035 5.140 87.985 5.380 ;
      RECT 86.085 7.410 88.465 7.650 ;
      RECT 91.560 5.615 92.260 7.170 ;
      RECT 90.935 5.140 92.885 5.380 ;
      RECT 90.985 7.410 93.745 7.650 ;
      RECT 96.460 5.615 97.160 7.170 ;
      RECT 95.835 5.140 97.785 5.380 ;
      RECT 95.885 7.410 98.545 7.650 ;
      RECT 62.735 11.235 101.425 11.445 ;
      RECT 101.360 5.615 102.060 7.170 ;
      RECT 92.495 4.515 102.385 4.725 ;
      RECT 100.735 5.140 102.685 5.380 ;
      RECT 100.785 7.410 103.345 7.650 ;
      RECT 107.020 1.320 108.980 1.620 ;
      RECT 107.020 5.250 108.980 5.550 ;
      RECT 110.380 1.320 112.340 1.620 ;
      RECT 110.380 5.250 112.340 5.550 ;
      RECT 117.160 5.615 117.860 7.170 ;
      RECT 116.535 5.140 118.485 5.380 ;
      RECT 116.585 7.410 119.185 7.650 ;
      RECT 122.060 5.615 122.760 7.170 ;
      RECT 78.575 4.095 123.025 4.305 ;
      RECT 121.435 5.140 123.385 5.380 ;
      RECT 93.455 3.255 123.985 3.465 ;
      RECT 121.485 7.410 123.985 7.650 ;
      RECT 126.960 5.615 127.660 7.170 ;
      POLYGON 128.285 5.380 128.180 5.380 128.180 7.410 128.235 7.410 128.235 7.650 126.385 7.650 126.385 7.410 127.880 7.410 127.880 5.380 126.335 5.380 126.335 5.140 128.285 5.140 ;
      RECT 131.860 5.615 132.560 7.170 ;
      RECT 131.285 7.410 133.135 7.650 ;
      RECT 131.235 5.140 134.065 5.380 ;
      RECT 136.760 5.615 137.460 7.170 ;
      RECT 136.185 7.410 138.035 7.650 ;
      RECT 136.135 5.140 138.865 5.380 ;
      RECT 141.660 5.615 142.360 7.170 ;
      RECT 116.975 11.235 142.705 11.445 ;
      RECT 141.085 7.410 142.935 7.650 ;
      RECT 141.035 5.140 143.665 5.380 ;
      RECT 146.560 5.615 147.260 7.170 ;
      RECT 145.985 7.410 147.835 7.650 ;
      RECT 145.935 5.140 148.465 5.380 ;
      RECT 148.175 11.235 148.945 11.445 ;
      RECT 126.575 3.255 152.785 3.465 ;
      RECT 152.140 1.320 154.100 1.620 ;
      RECT 152.140 4.180 154.100 4.480 ;
      RECT 131.375 2.835 156.145 3.045 ;
      RECT 155.500 1.320 157.460 1.620 ;
      RECT 155.500 4.180 157.460 4.480 ;
      RECT 136.655 2.415 159.505 2.625 ;
      RECT 158.860 1.320 160.820 1.620 ;
      RECT 158.860 4.180 160.820 4.480 ;
      RECT 141.455 1.995 162.865 2.205 ;
      RECT 22.415 3.675 163.825 3.885 ;
      RECT 162.220 1.320 164.180 1.620 ;
      RECT 162.220 4.180 164.180 4.480 ;
      RECT 165.850 0.840 166.310 1.620 ;
      RECT 165.850 11.180 168.230 11.480 ;
      RECT 167.770 1.320 170.150 1.620 ;
      RECT 169.690 11.180 172.070 11.480 ;
      RECT 127.535 10.395 173.905 10.605 ;
      RECT 171.610 1.320 173.990 1.620 ;
      RECT 173.530 11.180 173.990 11.480 ;
    LAYER Metal2 ;
      RECT 2.280 6.765 2.520 11.485 ;
      RECT 5.640 6.765 5.880 11.065 ;
      RECT 12.360 1.535 12.600 5.405 ;
      RECT 12.360 7.385 12.600 11.485 ;
      POLYGON 12.835 7.170 11.640 7.170 11.640 11.485 11.400 11.485 11.400 7.170 10.985 7.170 10.985 5.615 12.835 5.615 ;
      RECT 17.160 1.535 17.400 5.405 ;
      RECT 17.160 7.385 17.400 11.485 ;
      POLYGON 17.735 7.170 16.440 7.170 16.440 11.065 16.200 11.065 16.200 7.170 15.885 7.170 15.885 5.615 17.735 5.615 ;
      RECT 22.440 1.325 22.680 3.925 ;
      RECT 23.400 6.765 23.640 11.485 ;
      RECT 33.480 10.355 33.720 11.475 ;
      RECT 35.880 1.325 36.120 3.505 ;
      RECT 36.840 3.635 37.080 4.475 ;
      RECT 39.240 1.325 39.480 3.085 ;
      RECT 40.200 3.635 40.440 4.475 ;
      RECT 42.600 1.325 42.840 2.665 ;
      RECT 43.560 3.635 43.800 4.475 ;
      RECT 45.960 1.325 46.200 2.245 ;
      RECT 46.920 3.635 47.160 4.475 ;
      RECT 53.160 7.385 53.400 12.325 ;
      POLYGON 53.635 7.170 52.440 7.170 52.440 10.645 52.200 10.645 52.200 7.170 51.785 7.170 51.785 5.615 53.635 5.615 ;
      RECT 54.120 5.115 54.360 11.485 ;
      POLYGON 57.240 5.615 58.535 5.615 58.535 7.170 56.685 7.170 56.685 5.615 57.000 5.615 57.000 3.215 57.240 3.215 ;
      RECT 57.960 7.385 58.200 10.645 ;
      POLYGON 62.040 5.615 63.435 5.615 63.435 7.170 61.585 7.170 61.585 5.615 61.800 5.615 61.800 2.795 62.040 2.795 ;
      RECT 62.760 7.385 63.000 11.485 ;
      RECT 63.720 5.115 63.960 10.645 ;
      POLYGON 66.840 5.615 68.335 5.615 68.335 7.170 66.485 7.170 66.485 5.615 66.600 5.615 66.600 2.375 66.840 2.375 ;
      RECT 68.040 7.385 68.280 11.485 ;
      RECT 69.000 5.115 69.240 10.645 ;
      POLYGON 72.120 5.615 73.235 5.615 73.235 7.170 71.385 7.170 71.385 5.615 71.880 5.615 71.880 1.955 72.120 1.955 ;
      RECT 72.840 7.385 73.080 11.485 ;
      RECT 73.800 5.115 74.040 10.645 ;
      RECT 77.640 4.475 77.880 5.405 ;
      POLYGON 78.135 7.170 76.920 7.170 76.920 11.485 76.680 11.485 76.680 7.170 76.285 7.170 76.285 5.615 78.135 5.615 ;
      RECT 78.600 4.055 78.840 7.675 ;
      RECT 82.440 4.475 82.680 5.405 ;
      POLYGON 83.035 7.170 81.720 7.170 81.720 11.485 81.480 11.485 81.480 7.170 81.185 7.170 81.185 5.615 83.035 5.615 ;
      RECT 83.400 4.055 83.640 7.675 ;
      RECT 87.240 4.475 87.480 5.405 ;
      POLYGON 87.935 7.170 86.520 7.170 86.520 11.485 86.280 11.485 86.280 7.170 86.085 7.170 86.085 5.615 87.935 5.615 ;
      RECT 88.200 4.055 88.440 7.675 ;
      RECT 92.520 4.475 92.760 5.405 ;
      POLYGON 92.835 7.170 91.320 7.170 91.320 11.485 91.080 11.485 91.080 7.170 90.985 7.170 90.985 5.615 92.835 5.615 ;
      RECT 93.480 3.215 93.720 7.675 ;
      RECT 97.320 4.475 97.560 5.405 ;
      POLYGON 97.735 7.170 96.600 7.170 96.600 11.485 96.360 11.485 96.360 7.170 95.885 7.170 95.885 5.615 97.735 5.615 ;
      RECT 98.280 3.215 98.520 7.675 ;
      RECT 102.120 4.475 102.360 5.405 ;
      POLYGON 102.635 7.170 101.400 7.170 101.400 11.485 101.160 11.485 101.160 7.170 100.785 7.170 100.785 5.615 102.635 5.615 ;
      RECT 103.080 3.215 103.320 7.675 ;
      RECT 107.400 1.325 107.640 3.505 ;
      RECT 108.360 5.255 108.600 12.325 ;
      RECT 110.760 1.325 111.000 4.345 ;
      RECT 111.720 5.255 111.960 12.325 ;
      RECT 117.960 3.215 118.200 5.405 ;
      POLYGON 118.435 7.170 117.240 7.170 117.240 11.485 117.000 11.485 117.000 7.170 116.585 7.170 116.585 5.615 118.435 5.615 ;
      RECT 118.920 4.055 119.160 7.675 ;
      RECT 122.760 4.055 123.000 5.405 ;
      POLYGON 123.335 7.170 122.040 7.170 122.040 11.485 121.800 11.485 121.800 7.170 121.485 7.170 121.485 5.615 123.335 5.615 ;
      RECT 123.720 3.215 123.960 7.675 ;
      POLYGON 126.840 5.615 128.235 5.615 128.235 7.170 126.385 7.170 126.385 5.615 126.600 5.615 126.600 3.215 126.840 3.215 ;
      RECT 127.560 7.385 127.800 10.645 ;
      POLYGON 131.640 5.615 133.135 5.615 133.135 7.170 131.285 7.170 131.285 5.615 131.400 5.615 131.400 2.795 131.640 2.795 ;
      RECT 132.840 7.385 133.080 11.485 ;
      RECT 133.800 5.115 134.040 10.645 ;
      POLYGON 136.920 5.615 138.035 5.615 138.035 7.170 136.185 7.170 136.185 5.615 136.680 5.615 136.680 2.375 136.920 2.375 ;
      RECT 137.640 7.385 137.880 11.485 ;
      RECT 138.600 5.115 138.840 10.645 ;
      POLYGON 141.720 5.615 142.935 5.615 142.935 7.170 141.085 7.170 141.085 5.615 141.480 5.615 141.480 1.955 141.720 1.955 ;
      RECT 142.440 7.385 142.680 11.485 ;
      RECT 143.400 5.115 143.640 10.645 ;
      RECT 147.240 7.385 147.480 12.325 ;
      POLYGON 147.835 7.170 146.520 7.170 146.520 10.645 146.280 10.645 146.280 7.170 145.985 7.170 145.985 5.615 147.835 5.615 ;
      RECT 148.200 5.115 148.440 11.485 ;
      RECT 152.520 1.325 152.760 3.505 ;
      RECT 153.480 3.635 153.720 4.475 ;
      RECT 155.880 1.325 156.120 3.085 ;
      RECT 156.840 3.635 157.080 4.475 ;
      RECT 159.240 1.325 159.480 2.665 ;
      RECT 160.200 3.635 160.440 4.475 ;
      RECT 162.600 1.325 162.840 2.245 ;
      RECT 163.560 3.635 163.800 4.475 ;
      RECT 173.640 10.355 173.880 11.475 ;
  END
END fc_latch_mirror_1

END LIBRARY
