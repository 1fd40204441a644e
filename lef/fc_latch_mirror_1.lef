VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_latch_mirror_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_latch_mirror_1 0 0 ;
  SIZE 232.800 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 232.800 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 232.800 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias from fc_bias_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 232.800 1.930 ;
    END
  END VB
  PIN D
    # data, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 173.640 1.745 173.880 4.765 ;
    END
  END D
  PIN D_N
    # data complement, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 188.520 1.745 188.760 4.345 ;
    END
  END D_N
  PIN CK
    # clock, C-level, transparent while high
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 98.760 11.145 99.000 11.745 ;
    END
  END CK
  PIN CK_N
    # clock complement, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 152.520 11.145 152.760 11.745 ;
    END
  END CK_N
  PIN Q
    # output, C-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 205.800 1.745 206.040 4.765 ;
    END
  END Q
  PIN Q_N
    # output complement, C-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 201.480 1.695 201.720 2.295 ;
    END
  END Q_N
  OBS
    LAYER Metal1 ;
      RECT 1.420 0.840 3.380 1.620 ;
      RECT 1.420 6.760 3.380 7.060 ;
      RECT 4.780 0.840 6.740 1.620 ;
      RECT 4.780 6.760 6.740 7.060 ;
      RECT 8.140 0.840 10.100 1.620 ;
      RECT 8.140 6.760 10.100 7.060 ;
      RECT 11.500 0.840 13.460 1.620 ;
      RECT 11.500 6.760 13.460 7.060 ;
      RECT 14.860 0.840 16.820 1.620 ;
      RECT 14.860 6.760 16.820 7.060 ;
      RECT 2.255 11.235 21.745 11.445 ;
      RECT 21.640 5.615 22.340 7.170 ;
      RECT 21.065 7.410 22.915 7.650 ;
      RECT 21.015 5.140 22.965 5.380 ;
      RECT 5.615 10.815 26.545 11.025 ;
      RECT 26.540 5.615 27.240 7.170 ;
      RECT 25.965 7.410 27.815 7.650 ;
      RECT 25.915 5.140 27.865 5.380 ;
      RECT 8.975 10.395 31.345 10.605 ;
      RECT 31.440 5.615 32.140 7.170 ;
      RECT 30.865 7.410 32.715 7.650 ;
      RECT 30.815 5.140 32.765 5.380 ;
      RECT 12.335 9.975 36.145 10.185 ;
      RECT 36.340 5.615 37.040 7.170 ;
      RECT 35.765 7.410 37.615 7.650 ;
      RECT 35.715 5.140 37.665 5.380 ;
      RECT 15.695 9.555 41.425 9.765 ;
      RECT 41.240 5.615 41.940 7.170 ;
      RECT 40.665 7.410 42.515 7.650 ;
      RECT 40.615 5.140 42.565 5.380 ;
      RECT 22.415 11.235 50.545 11.445 ;
      RECT 46.980 1.320 50.940 1.620 ;
      RECT 46.980 5.200 50.940 5.500 ;
      RECT 52.300 1.320 54.260 1.620 ;
      RECT 52.300 2.910 54.260 3.210 ;
      RECT 55.660 1.320 57.620 1.620 ;
      RECT 55.660 2.910 57.620 3.210 ;
      RECT 59.020 1.320 60.980 1.620 ;
      RECT 59.020 2.910 60.980 3.210 ;
      RECT 62.380 1.320 64.340 1.620 ;
      RECT 62.380 2.910 64.340 3.210 ;
      RECT 65.740 1.320 67.700 1.620 ;
      RECT 65.740 2.910 67.700 3.210 ;
      RECT 69.100 1.320 71.060 1.620 ;
      RECT 69.100 2.910 71.060 3.210 ;
      RECT 72.460 1.320 74.420 1.620 ;
      RECT 72.460 2.910 74.420 3.210 ;
      RECT 75.820 1.320 77.780 1.620 ;
      RECT 75.820 2.910 77.780 3.210 ;
      RECT 79.180 1.320 81.140 1.620 ;
      RECT 79.180 2.910 81.140 3.210 ;
      RECT 47.375 4.515 84.145 4.725 ;
      RECT 82.540 1.320 84.500 1.620 ;
      RECT 82.540 2.910 84.500 3.210 ;
      RECT 86.045 0.840 86.755 1.620 ;
      RECT 86.045 11.180 89.155 11.480 ;
      RECT 88.445 1.320 91.555 1.620 ;
      RECT 90.845 11.180 91.555 11.480 ;
      RECT 96.375 5.615 97.075 7.170 ;
      RECT 95.800 7.410 97.650 7.650 ;
      RECT 95.750 5.140 98.545 5.380 ;
      RECT 98.255 11.235 99.025 11.445 ;
      RECT 52.655 4.095 101.425 4.305 ;
      RECT 101.275 5.615 101.975 7.170 ;
      POLYGON 102.600 5.380 102.495 5.380 102.495 7.410 102.550 7.410 102.550 7.650 100.700 7.650 100.700 7.410 102.195 7.410 102.195 5.380 100.650 5.380 100.650 5.140 102.600 5.140 ;
      RECT 106.175 5.615 106.875 7.170 ;
      RECT 105.600 7.410 107.450 7.650 ;
      RECT 105.550 5.140 108.145 5.380 ;
      RECT 111.075 5.615 111.775 7.170 ;
      RECT 110.500 7.410 112.350 7.650 ;
      RECT 110.450 5.140 112.945 5.380 ;
      RECT 115.975 5.615 116.675 7.170 ;
      RECT 115.400 7.410 117.250 7.650 ;
      RECT 115.350 5.140 118.225 5.380 ;
      RECT 56.015 3.675 120.625 3.885 ;
      RECT 120.875 5.615 121.575 7.170 ;
      RECT 120.300 7.410 122.150 7.650 ;
      RECT 120.250 5.140 123.025 5.380 ;
      RECT 91.055 10.395 123.025 10.605 ;
      RECT 125.775 5.615 126.475 7.170 ;
      RECT 125.200 7.410 127.050 7.650 ;
      RECT 125.150 5.140 127.825 5.380 ;
      RECT 130.675 5.615 131.375 7.170 ;
      RECT 130.100 7.410 131.950 7.650 ;
      RECT 130.050 5.140 132.625 5.380 ;
      RECT 135.575 5.615 136.275 7.170 ;
      RECT 135.000 7.410 136.850 7.650 ;
      RECT 134.950 5.140 137.425 5.380 ;
      RECT 69.455 2.415 140.305 2.625 ;
      RECT 140.475 5.615 141.175 7.170 ;
      RECT 139.900 7.410 141.750 7.650 ;
      RECT 139.850 5.140 142.705 5.380 ;
      RECT 82.895 1.995 145.105 2.205 ;
      RECT 145.375 5.615 146.075 7.170 ;
      POLYGON 146.700 5.380 146.595 5.380 146.595 7.410 146.650 7.410 146.650 7.650 144.800 7.650 144.800 7.410 146.295 7.410 146.295 5.380 144.750 5.380 144.750 5.140 146.700 5.140 ;
      RECT 150.275 5.615 150.975 7.170 ;
      RECT 149.700 7.410 151.550 7.650 ;
      RECT 149.650 5.140 152.305 5.380 ;
      RECT 152.015 11.235 152.785 11.445 ;
      RECT 156.125 0.840 156.835 1.620 ;
      RECT 156.125 11.180 159.235 11.480 ;
      RECT 127.535 9.555 161.425 9.765 ;
      RECT 158.525 1.320 161.635 1.620 ;
      RECT 160.925 11.180 161.635 11.480 ;
      RECT 166.455 5.615 167.155 7.170 ;
      RECT 165.830 5.140 167.780 5.380 ;
      RECT 165.880 7.410 168.625 7.650 ;
      RECT 171.355 5.615 172.055 7.170 ;
      RECT 170.730 5.140 172.680 5.380 ;
      RECT 170.780 7.410 173.425 7.650 ;
      RECT 176.255 5.615 176.955 7.170 ;
      RECT 167.375 4.515 177.265 4.725 ;
      RECT 175.630 5.140 177.580 5.380 ;
      RECT 175.680 7.410 178.225 7.650 ;
      RECT 181.155 5.615 181.855 7.170 ;
      RECT 180.530 5.140 182.480 5.380 ;
      RECT 180.580 7.410 183.025 7.650 ;
      RECT 186.055 5.615 186.755 7.170 ;
      RECT 185.430 5.140 187.380 5.380 ;
      RECT 185.480 7.410 188.305 7.650 ;
      RECT 106.895 9.975 190.705 10.185 ;
      RECT 190.955 5.615 191.655 7.170 ;
      RECT 181.775 4.095 192.145 4.305 ;
      RECT 190.330 5.140 192.280 5.380 ;
      RECT 190.380 7.410 193.105 7.650 ;
      RECT 196.720 1.320 201.680 1.620 ;
      RECT 196.720 5.180 201.680 5.480 ;
      RECT 202.960 1.320 207.920 1.620 ;
      RECT 202.960 5.180 207.920 5.480 ;
      RECT 212.740 5.615 213.440 7.170 ;
      RECT 212.115 5.140 214.065 5.380 ;
      RECT 212.165 7.410 214.705 7.650 ;
      RECT 217.640 5.615 218.340 7.170 ;
      RECT 217.015 5.140 218.965 5.380 ;
      RECT 217.065 7.410 219.505 7.650 ;
      RECT 222.540 5.615 223.240 7.170 ;
      RECT 221.915 5.140 223.865 5.380 ;
      RECT 221.965 7.410 224.785 7.650 ;
      RECT 126.575 10.395 227.185 10.605 ;
      RECT 227.440 5.615 228.140 7.170 ;
      RECT 168.335 1.995 228.625 2.205 ;
      RECT 226.815 5.140 228.765 5.380 ;
      RECT 182.735 4.515 229.585 4.725 ;
      RECT 226.865 7.410 229.585 7.650 ;
    LAYER Metal2 ;
      RECT 2.280 6.765 2.520 11.485 ;
      RECT 5.640 6.765 5.880 11.065 ;
      RECT 9.000 6.765 9.240 10.645 ;
      RECT 12.360 6.765 12.600 10.225 ;
      RECT 15.720 6.765 15.960 9.805 ;
      RECT 22.440 1.535 22.680 5.405 ;
      RECT 22.440 7.385 22.680 11.485 ;
      POLYGON 22.915 7.170 21.720 7.170 21.720 11.485 21.480 11.485 21.480 7.170 21.065 7.170 21.065 5.615 22.915 5.615 ;
      RECT 27.240 1.535 27.480 5.405 ;
      RECT 27.240 7.385 27.480 11.485 ;
      POLYGON 27.815 7.170 26.520 7.170 26.520 11.065 26.280 11.065 26.280 7.170 25.965 7.170 25.965 5.615 27.815 5.615 ;
      RECT 32.040 1.535 32.280 5.405 ;
      RECT 32.040 7.385 32.280 11.485 ;
      POLYGON 32.715 7.170 31.320 7.170 31.320 10.645 31.080 10.645 31.080 7.170 30.865 7.170 30.865 5.615 32.715 5.615 ;
      RECT 37.320 1.535 37.560 5.405 ;
      RECT 37.320 7.385 37.560 11.485 ;
      POLYGON 37.615 7.170 36.120 7.170 36.120 10.225 35.880 10.225 35.880 7.170 35.765 7.170 35.765 5.615 37.615 5.615 ;
      RECT 42.120 1.535 42.360 5.405 ;
      RECT 42.120 7.385 42.360 11.485 ;
      POLYGON 42.515 7.170 41.400 7.170 41.400 9.805 41.160 9.805 41.160 7.170 40.665 7.170 40.665 5.615 42.515 5.615 ;
      RECT 47.400 1.325 47.640 4.765 ;
      RECT 50.280 5.205 50.520 11.485 ;
      RECT 52.680 1.325 52.920 4.345 ;
      RECT 53.640 2.915 53.880 4.765 ;
      RECT 56.040 1.325 56.280 3.925 ;
      RECT 57.000 2.915 57.240 4.765 ;
      RECT 59.400 1.325 59.640 3.925 ;
      RECT 60.360 2.915 60.600 4.765 ;
      RECT 62.760 1.325 63.000 3.925 ;
      RECT 63.720 2.915 63.960 4.765 ;
      RECT 66.120 1.325 66.360 3.925 ;
      RECT 67.080 2.915 67.320 4.765 ;
      RECT 69.480 1.325 69.720 2.665 ;
      RECT 70.440 2.915 70.680 4.765 ;
      RECT 72.840 1.325 73.080 2.665 ;
      RECT 73.800 2.915 74.040 4.765 ;
      RECT 76.200 1.325 76.440 2.665 ;
      RECT 77.160 2.915 77.400 4.765 ;
      RECT 79.560 1.325 79.800 2.665 ;
      RECT 80.520 2.915 80.760 4.765 ;
      RECT 82.920 1.325 83.160 2.245 ;
      RECT 83.880 2.915 84.120 4.765 ;
      RECT 91.080 10.355 91.320 11.475 ;
      RECT 97.320 7.385 97.560 12.325 ;
      POLYGON 97.650 7.170 96.120 7.170 96.120 10.645 95.880 10.645 95.880 7.170 95.800 7.170 95.800 5.615 97.650 5.615 ;
      RECT 98.280 5.115 98.520 11.485 ;
      POLYGON 101.400 5.615 102.550 5.615 102.550 7.170 100.700 7.170 100.700 5.615 101.160 5.615 101.160 4.055 101.400 4.055 ;
      RECT 102.120 7.385 102.360 10.645 ;
      POLYGON 106.200 5.615 107.450 5.615 107.450 7.170 105.600 7.170 105.600 5.615 105.960 5.615 105.960 3.635 106.200 3.635 ;
      RECT 106.920 7.385 107.160 10.225 ;
      RECT 107.880 5.115 108.120 10.645 ;
      POLYGON 111.000 5.615 112.350 5.615 112.350 7.170 110.500 7.170 110.500 5.615 110.760 5.615 110.760 3.635 111.000 3.635 ;
      RECT 111.720 7.385 111.960 10.225 ;
      RECT 112.680 5.115 112.920 10.645 ;
      POLYGON 115.800 5.615 117.250 5.615 117.250 7.170 115.400 7.170 115.400 5.615 115.560 5.615 115.560 3.635 115.800 3.635 ;
      RECT 116.520 7.385 116.760 10.225 ;
      RECT 117.960 5.115 118.200 10.645 ;
      POLYGON 120.600 5.615 122.150 5.615 122.150 7.170 120.300 7.170 120.300 5.615 120.360 5.615 120.360 3.635 120.600 3.635 ;
      RECT 121.800 7.385 122.040 10.225 ;
      RECT 122.760 5.115 123.000 10.645 ;
      POLYGON 125.880 5.615 127.050 5.615 127.050 7.170 125.200 7.170 125.200 5.615 125.640 5.615 125.640 2.375 125.880 2.375 ;
      RECT 126.600 7.385 126.840 10.645 ;
      RECT 127.560 5.115 127.800 9.805 ;
      POLYGON 130.680 5.615 131.950 5.615 131.950 7.170 130.100 7.170 130.100 5.615 130.440 5.615 130.440 2.375 130.680 2.375 ;
      RECT 131.400 7.385 131.640 10.645 ;
      RECT 132.360 5.115 132.600 9.805 ;
      POLYGON 135.480 5.615 136.850 5.615 136.850 7.170 135.000 7.170 135.000 5.615 135.240 5.615 135.240 2.375 135.480 2.375 ;
      RECT 136.200 7.385 136.440 10.645 ;
      RECT 137.160 5.115 137.400 9.805 ;
      POLYGON 140.280 5.615 141.750 5.615 141.750 7.170 139.900 7.170 139.900 5.615 140.040 5.615 140.040 2.375 140.280 2.375 ;
      RECT 141.480 7.385 141.720 10.645 ;
      RECT 142.440 5.115 142.680 9.805 ;
      POLYGON 145.080 5.615 146.650 5.615 146.650 7.170 144.800 7.170 144.800 5.615 144.840 5.615 144.840 1.955 145.080 1.955 ;
      RECT 146.280 7.385 146.520 9.805 ;
      RECT 151.080 7.385 151.320 12.325 ;
      POLYGON 151.550 7.170 150.360 7.170 150.360 9.805 150.120 9.805 150.120 7.170 149.700 7.170 149.700 5.615 151.550 5.615 ;
      RECT 152.040 5.115 152.280 11.485 ;
      RECT 161.160 9.515 161.400 11.475 ;
      RECT 167.400 4.475 167.640 5.405 ;
      POLYGON 167.730 7.170 166.200 7.170 166.200 10.225 165.960 10.225 165.960 7.170 165.880 7.170 165.880 5.615 167.730 5.615 ;
      RECT 168.360 1.955 168.600 7.675 ;
      RECT 172.200 4.475 172.440 5.405 ;
      POLYGON 172.630 7.170 171.480 7.170 171.480 10.225 171.240 10.225 171.240 7.170 170.780 7.170 170.780 5.615 172.630 5.615 ;
      RECT 173.160 1.955 173.400 7.675 ;
      RECT 177.000 4.475 177.240 5.405 ;
      POLYGON 177.530 7.170 176.280 7.170 176.280 10.225 176.040 10.225 176.040 7.170 175.680 7.170 175.680 5.615 177.530 5.615 ;
      RECT 177.960 1.955 178.200 7.675 ;
      RECT 181.800 4.055 182.040 5.405 ;
      POLYGON 182.430 7.170 181.080 7.170 181.080 10.225 180.840 10.225 180.840 7.170 180.580 7.170 180.580 5.615 182.430 5.615 ;
      RECT 182.760 4.475 183.000 7.675 ;
      RECT 186.600 4.055 186.840 5.405 ;
      POLYGON 187.330 7.170 185.880 7.170 185.880 10.225 185.640 10.225 185.640 7.170 185.480 7.170 185.480 5.615 187.330 5.615 ;
      RECT 188.040 4.475 188.280 7.675 ;
      RECT 191.880 4.055 192.120 5.405 ;
      POLYGON 192.230 7.170 190.680 7.170 190.680 10.225 190.440 10.225 190.440 7.170 190.380 7.170 190.380 5.615 192.230 5.615 ;
      RECT 192.840 4.475 193.080 7.675 ;
      RECT 197.160 1.325 197.400 4.765 ;
      RECT 201.000 5.185 201.240 12.325 ;
      RECT 203.400 1.325 203.640 2.245 ;
      RECT 207.240 5.185 207.480 12.325 ;
      RECT 213.480 4.475 213.720 5.405 ;
      POLYGON 214.015 7.170 212.760 7.170 212.760 10.645 212.520 10.645 212.520 7.170 212.165 7.170 212.165 5.615 214.015 5.615 ;
      RECT 214.440 1.955 214.680 7.675 ;
      RECT 218.280 4.475 218.520 5.405 ;
      POLYGON 218.915 7.170 217.560 7.170 217.560 10.645 217.320 10.645 217.320 7.170 217.065 7.170 217.065 5.615 218.915 5.615 ;
      RECT 219.240 1.955 219.480 7.675 ;
      RECT 223.080 1.955 223.320 5.405 ;
      POLYGON 223.815 7.170 222.360 7.170 222.360 10.645 222.120 10.645 222.120 7.170 221.965 7.170 221.965 5.615 223.815 5.615 ;
      RECT 224.520 4.475 224.760 7.675 ;
      RECT 228.360 1.955 228.600 5.405 ;
      POLYGON 228.715 7.170 227.160 7.170 227.160 10.645 226.920 10.645 226.920 7.170 226.865 7.170 226.865 5.615 228.715 5.615 ;
      RECT 229.320 4.475 229.560 7.675 ;
  END
END fc_latch_mirror_1

END LIBRARY
