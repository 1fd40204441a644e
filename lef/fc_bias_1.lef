VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_bias_1 0 0 ;
  SIZE 242.880 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 242.880 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 242.880 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias, V_BE plus V_RE above VEE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 242.880 1.930 ;
    END
  END VB
  OBS
    LAYER Metal1 ;
      RECT 1.220 0.840 2.180 1.620 ;
      RECT 3.420 1.320 4.380 1.620 ;
      RECT 1.220 5.580 4.380 5.880 ;
      RECT 5.620 0.840 6.395 1.620 ;
      RECT 5.620 6.880 6.395 7.180 ;
      RECT 7.635 1.320 10.195 1.620 ;
      RECT 7.635 8.060 13.995 8.360 ;
      RECT 11.435 1.320 17.795 1.620 ;
      RECT 15.235 8.060 21.595 8.360 ;
      RECT 19.035 1.320 25.395 1.620 ;
      RECT 26.635 0.840 29.195 1.620 ;
      RECT 22.835 8.060 29.195 8.360 ;
      RECT 30.435 1.320 33.135 1.620 ;
      RECT 30.435 11.180 37.075 11.480 ;
      RECT 34.375 1.320 41.015 1.620 ;
      RECT 38.315 11.180 44.955 11.480 ;
      RECT 42.255 1.320 48.895 1.620 ;
      RECT 50.135 1.320 52.835 1.620 ;
      RECT 46.195 11.180 52.835 11.480 ;
      RECT 54.075 1.320 54.740 1.620 ;
      RECT 55.980 1.320 56.645 1.620 ;
      RECT 54.075 11.180 56.645 11.480 ;
      RECT 57.885 3.870 59.845 4.170 ;
      RECT 57.885 5.170 59.845 5.470 ;
      RECT 31.640 1.995 62.025 2.205 ;
      RECT 61.085 1.320 62.675 1.620 ;
      RECT 61.085 11.180 62.675 11.760 ;
      RECT 67.495 5.615 68.195 7.170 ;
      RECT 66.870 5.140 68.820 5.380 ;
      POLYGON 69.430 7.425 69.455 7.425 69.455 7.635 69.430 7.635 69.430 7.650 66.920 7.650 66.920 7.410 69.430 7.410 ;
      RECT 72.395 5.615 73.095 7.170 ;
      RECT 71.770 5.140 73.720 5.380 ;
      POLYGON 74.330 7.425 74.355 7.425 74.355 7.635 74.330 7.635 74.330 7.650 71.820 7.650 71.820 7.410 74.330 7.410 ;
      RECT 77.295 5.615 77.995 7.170 ;
      POLYGON 78.620 5.380 78.515 5.380 78.515 7.410 78.570 7.410 78.570 7.650 76.720 7.650 76.720 7.410 78.215 7.410 78.215 5.380 76.670 5.380 76.670 5.140 78.620 5.140 ;
      RECT 82.195 5.615 82.895 7.170 ;
      RECT 81.570 5.140 83.520 5.380 ;
      POLYGON 84.130 7.425 84.155 7.425 84.155 7.635 84.130 7.635 84.130 7.650 81.620 7.650 81.620 7.410 84.130 7.410 ;
      RECT 87.095 5.615 87.795 7.170 ;
      RECT 86.470 5.140 88.420 5.380 ;
      POLYGON 89.030 7.425 89.055 7.425 89.055 7.635 89.030 7.635 89.030 7.650 86.520 7.650 86.520 7.410 89.030 7.410 ;
      RECT 91.995 5.615 92.695 7.170 ;
      RECT 91.370 5.140 93.320 5.380 ;
      POLYGON 93.930 7.425 93.955 7.425 93.955 7.635 93.930 7.635 93.930 7.650 91.420 7.650 91.420 7.410 93.930 7.410 ;
      RECT 96.895 5.615 97.595 7.170 ;
      RECT 96.270 5.140 98.220 5.380 ;
      POLYGON 98.830 7.425 98.855 7.425 98.855 7.635 98.830 7.635 98.830 7.650 96.320 7.650 96.320 7.410 98.830 7.410 ;
      RECT 101.795 5.615 102.495 7.170 ;
      POLYGON 103.120 5.380 103.015 5.380 103.015 7.410 103.070 7.410 103.070 7.650 101.220 7.650 101.220 7.410 102.715 7.410 102.715 5.380 101.170 5.380 101.170 5.140 103.120 5.140 ;
      RECT 106.695 5.615 107.395 7.170 ;
      RECT 106.070 5.140 108.020 5.380 ;
      POLYGON 108.630 7.425 108.655 7.425 108.655 7.635 108.630 7.635 108.630 7.650 106.120 7.650 106.120 7.410 108.630 7.410 ;
      RECT 111.595 5.615 112.295 7.170 ;
      RECT 110.970 5.140 112.920 5.380 ;
      POLYGON 113.530 7.425 113.555 7.425 113.555 7.635 113.530 7.635 113.530 7.650 111.020 7.650 111.020 7.410 113.530 7.410 ;
      RECT 116.495 5.615 117.195 7.170 ;
      RECT 115.870 5.140 117.820 5.380 ;
      POLYGON 118.430 7.425 118.455 7.425 118.455 7.635 118.430 7.635 118.430 7.650 115.920 7.650 115.920 7.410 118.430 7.410 ;
      RECT 121.395 5.615 122.095 7.170 ;
      RECT 120.770 5.140 122.720 5.380 ;
      POLYGON 123.330 7.425 123.355 7.425 123.355 7.635 123.330 7.635 123.330 7.650 120.820 7.650 120.820 7.410 123.330 7.410 ;
      RECT 126.295 5.615 126.995 7.170 ;
      POLYGON 127.620 5.380 127.515 5.380 127.515 7.410 127.570 7.410 127.570 7.650 125.720 7.650 125.720 7.410 127.215 7.410 127.215 5.380 125.670 5.380 125.670 5.140 127.620 5.140 ;
      RECT 131.195 5.615 131.895 7.170 ;
      RECT 130.570 5.140 132.520 5.380 ;
      POLYGON 133.130 7.425 133.155 7.425 133.155 7.635 133.130 7.635 133.130 7.650 130.620 7.650 130.620 7.410 133.130 7.410 ;
      RECT 136.095 5.615 136.795 7.170 ;
      RECT 135.470 5.140 137.420 5.380 ;
      POLYGON 138.030 7.425 138.055 7.425 138.055 7.635 138.030 7.635 138.030 7.650 135.520 7.650 135.520 7.410 138.030 7.410 ;
      RECT 140.995 5.615 141.695 7.170 ;
      RECT 140.370 5.140 142.320 5.380 ;
      POLYGON 142.930 7.425 142.955 7.425 142.955 7.635 142.930 7.635 142.930 7.650 140.420 7.650 140.420 7.410 142.930 7.410 ;
      RECT 145.895 5.615 146.595 7.170 ;
      RECT 145.270 5.140 147.220 5.380 ;
      POLYGON 147.830 7.425 147.855 7.425 147.855 7.635 147.830 7.635 147.830 7.650 145.320 7.650 145.320 7.410 147.830 7.410 ;
      RECT 150.795 5.615 151.495 7.170 ;
      POLYGON 152.120 5.380 152.015 5.380 152.015 7.410 152.070 7.410 152.070 7.650 150.220 7.650 150.220 7.410 151.715 7.410 151.715 5.380 150.170 5.380 150.170 5.140 152.120 5.140 ;
      RECT 155.695 5.615 156.395 7.170 ;
      RECT 155.070 5.140 157.020 5.380 ;
      POLYGON 157.630 7.425 157.655 7.425 157.655 7.635 157.630 7.635 157.630 7.650 155.120 7.650 155.120 7.410 157.630 7.410 ;
      RECT 5.865 10.395 160.490 10.605 ;
      RECT 160.595 5.615 161.295 7.170 ;
      RECT 56.165 2.415 161.690 2.625 ;
      RECT 159.970 5.140 161.920 5.380 ;
      POLYGON 162.530 7.425 162.555 7.425 162.555 7.635 162.530 7.635 162.530 7.650 160.020 7.650 160.020 7.410 162.530 7.410 ;
      RECT 165.495 5.615 166.195 7.170 ;
      RECT 164.920 7.410 166.770 7.650 ;
      RECT 164.870 5.140 166.820 5.380 ;
      RECT 170.395 5.615 171.095 7.170 ;
      RECT 169.820 7.410 171.670 7.650 ;
      RECT 169.770 5.140 171.720 5.380 ;
      RECT 175.295 5.615 175.995 7.170 ;
      RECT 174.720 7.410 176.570 7.650 ;
      RECT 174.670 5.140 176.620 5.380 ;
      RECT 180.195 5.615 180.895 7.170 ;
      RECT 179.620 7.410 181.470 7.650 ;
      RECT 179.570 5.140 181.520 5.380 ;
      RECT 185.095 5.615 185.795 7.170 ;
      RECT 184.520 7.410 186.370 7.650 ;
      RECT 184.470 5.140 186.420 5.380 ;
      RECT 189.995 5.615 190.695 7.170 ;
      RECT 189.420 7.410 191.270 7.650 ;
      RECT 189.370 5.140 191.320 5.380 ;
      RECT 194.895 5.615 195.595 7.170 ;
      RECT 194.320 7.410 196.170 7.650 ;
      RECT 194.270 5.140 196.220 5.380 ;
      RECT 199.795 5.615 200.495 7.170 ;
      RECT 8.770 2.835 200.890 3.045 ;
      RECT 199.220 7.410 201.070 7.650 ;
      RECT 199.170 5.140 201.120 5.380 ;
      RECT 166.300 9.975 204.590 10.185 ;
      RECT 204.695 5.615 205.395 7.170 ;
      POLYGON 206.020 5.380 205.915 5.380 205.915 7.410 205.970 7.410 205.970 7.650 204.120 7.650 204.120 7.410 205.615 7.410 205.615 5.380 204.070 5.380 204.070 5.140 206.020 5.140 ;
      RECT 209.595 5.615 210.295 7.170 ;
      RECT 209.020 7.410 210.870 7.650 ;
      RECT 208.970 5.140 210.920 5.380 ;
      RECT 214.495 5.615 215.195 7.170 ;
      RECT 213.920 7.410 215.770 7.650 ;
      RECT 213.870 5.140 215.820 5.380 ;
      RECT 219.395 5.615 220.095 7.170 ;
      RECT 218.820 7.410 220.670 7.650 ;
      RECT 218.770 5.140 220.720 5.380 ;
      RECT 224.295 5.615 224.995 7.170 ;
      RECT 59.220 3.255 225.390 3.465 ;
      RECT 223.720 7.410 225.570 7.650 ;
      RECT 223.670 5.140 225.620 5.380 ;
      RECT 210.400 9.555 229.090 9.765 ;
      RECT 229.195 5.615 229.895 7.170 ;
      RECT 231.045 5.615 231.745 7.170 ;
      POLYGON 232.370 5.380 230.415 5.380 230.415 7.420 232.320 7.420 232.320 7.860 228.620 7.860 228.620 7.420 230.115 7.420 230.115 5.380 228.570 5.380 228.570 5.140 232.370 5.140 ;
      RECT 230.000 9.135 235.840 9.345 ;
      RECT 235.945 5.615 236.645 7.170 ;
      RECT 237.795 5.615 238.495 7.170 ;
      POLYGON 239.120 5.380 237.165 5.380 237.165 7.420 239.070 7.420 239.070 7.860 235.370 7.860 235.370 7.420 236.865 7.420 236.865 5.380 235.320 5.380 235.320 5.140 239.120 5.140 ;
    LAYER Metal2 ;
      RECT 3.750 1.325 4.050 1.825 ;
      POLYGON 6.155 7.030 6.160 7.030 6.160 10.500 6.155 10.500 6.155 10.600 5.865 10.600 5.865 10.500 5.860 10.500 5.860 7.030 5.865 7.030 5.865 6.930 6.155 6.930 ;
      POLYGON 9.060 1.470 9.065 1.470 9.065 2.940 9.060 2.940 9.060 3.040 8.770 3.040 8.770 2.940 8.765 2.940 8.765 1.470 8.770 1.470 8.770 1.370 9.060 1.370 ;
      POLYGON 31.930 1.470 31.935 1.470 31.935 2.100 31.930 2.100 31.930 2.200 31.640 2.200 31.640 2.100 31.635 2.100 31.635 1.470 31.640 1.470 31.640 1.370 31.930 1.370 ;
      POLYGON 51.630 1.470 51.635 1.470 51.635 2.940 51.630 2.940 51.630 3.040 51.340 3.040 51.340 2.940 51.335 2.940 51.335 1.470 51.340 1.470 51.340 1.370 51.630 1.370 ;
      POLYGON 54.555 1.470 54.560 1.470 54.560 2.100 54.555 2.100 54.555 2.200 54.265 2.200 54.265 2.100 54.260 2.100 54.260 1.470 54.265 1.470 54.265 1.370 54.555 1.370 ;
      POLYGON 56.455 1.470 56.460 1.470 56.460 2.520 56.455 2.520 56.455 2.620 56.165 2.620 56.165 2.520 56.160 2.520 56.160 1.470 56.165 1.470 56.165 1.370 56.455 1.370 ;
      POLYGON 58.510 2.100 58.515 2.100 58.515 4.020 58.510 4.020 58.510 4.120 58.220 4.120 58.220 4.020 58.215 4.020 58.215 2.100 58.220 2.100 58.220 2.000 58.510 2.000 ;
      POLYGON 59.510 3.360 59.515 3.360 59.515 5.320 59.510 5.320 59.510 5.420 59.220 5.420 59.220 5.320 59.215 5.320 59.215 3.360 59.220 3.360 59.220 3.260 59.510 3.260 ;
      POLYGON 62.025 1.470 62.030 1.470 62.030 2.100 62.025 2.100 62.025 2.200 61.735 2.200 61.735 2.100 61.730 2.100 61.730 1.470 61.735 1.470 61.735 1.370 62.025 1.370 ;
      POLYGON 68.590 2.520 68.595 2.520 68.595 5.260 68.590 5.260 68.590 5.360 68.300 5.360 68.300 5.260 68.295 5.260 68.295 2.520 68.300 2.520 68.300 2.420 68.590 2.420 ;
      POLYGON 68.770 7.170 67.395 7.170 67.395 10.500 67.390 10.500 67.390 10.600 67.100 10.600 67.100 10.500 67.095 10.500 67.095 7.170 66.920 7.170 66.920 5.615 68.770 5.615 ;
      POLYGON 69.455 2.940 69.460 2.940 69.460 7.530 69.455 7.530 69.455 7.630 69.165 7.630 69.165 7.530 69.160 7.530 69.160 2.940 69.165 2.940 69.165 2.840 69.455 2.840 ;
      POLYGON 73.490 2.520 73.495 2.520 73.495 5.260 73.490 5.260 73.490 5.360 73.200 5.360 73.200 5.260 73.195 5.260 73.195 2.520 73.200 2.520 73.200 2.420 73.490 2.420 ;
      POLYGON 73.670 7.170 72.295 7.170 72.295 10.500 72.290 10.500 72.290 10.600 72.000 10.600 72.000 10.500 71.995 10.500 71.995 7.170 71.820 7.170 71.820 5.615 73.670 5.615 ;
      POLYGON 74.355 2.940 74.360 2.940 74.360 7.530 74.355 7.530 74.355 7.630 74.065 7.630 74.065 7.530 74.060 7.530 74.060 2.940 74.065 2.940 74.065 2.840 74.355 2.840 ;
      POLYGON 77.190 0.420 77.195 0.420 77.195 5.615 78.570 5.615 78.570 7.170 76.720 7.170 76.720 5.615 76.895 5.615 76.895 0.420 76.900 0.420 76.900 0.320 77.190 0.320 ;
      POLYGON 78.390 2.520 78.395 2.520 78.395 5.260 78.390 5.260 78.390 5.360 78.100 5.360 78.100 5.260 78.095 5.260 78.095 2.520 78.100 2.520 78.100 2.420 78.390 2.420 ;
      POLYGON 83.290 2.520 83.295 2.520 83.295 5.260 83.290 5.260 83.290 5.360 83.000 5.360 83.000 5.260 82.995 5.260 82.995 2.520 83.000 2.520 83.000 2.420 83.290 2.420 ;
      POLYGON 83.470 7.170 82.095 7.170 82.095 10.500 82.090 10.500 82.090 10.600 81.800 10.600 81.800 10.500 81.795 10.500 81.795 7.170 81.620 7.170 81.620 5.615 83.470 5.615 ;
      POLYGON 84.155 2.940 84.160 2.940 84.160 7.530 84.155 7.530 84.155 7.630 83.865 7.630 83.865 7.530 83.860 7.530 83.860 2.940 83.865 2.940 83.865 2.840 84.155 2.840 ;
      POLYGON 88.190 2.520 88.195 2.520 88.195 5.260 88.190 5.260 88.190 5.360 87.900 5.360 87.900 5.260 87.895 5.260 87.895 2.520 87.900 2.520 87.900 2.420 88.190 2.420 ;
      POLYGON 88.370 7.170 86.995 7.170 86.995 10.500 86.990 10.500 86.990 10.600 86.700 10.600 86.700 10.500 86.695 10.500 86.695 7.170 86.520 7.170 86.520 5.615 88.370 5.615 ;
      POLYGON 89.055 2.940 89.060 2.940 89.060 7.530 89.055 7.530 89.055 7.630 88.765 7.630 88.765 7.530 88.760 7.530 88.760 2.940 88.765 2.940 88.765 2.840 89.055 2.840 ;
      POLYGON 93.090 2.520 93.095 2.520 93.095 5.260 93.090 5.260 93.090 5.360 92.800 5.360 92.800 5.260 92.795 5.260 92.795 2.520 92.800 2.520 92.800 2.420 93.090 2.420 ;
      POLYGON 93.270 7.170 91.895 7.170 91.895 10.500 91.890 10.500 91.890 10.600 91.600 10.600 91.600 10.500 91.595 10.500 91.595 7.170 91.420 7.170 91.420 5.615 93.270 5.615 ;
      POLYGON 93.955 2.940 93.960 2.940 93.960 7.530 93.955 7.530 93.955 7.630 93.665 7.630 93.665 7.530 93.660 7.530 93.660 2.940 93.665 2.940 93.665 2.840 93.955 2.840 ;
      POLYGON 97.990 2.520 97.995 2.520 97.995 5.260 97.990 5.260 97.990 5.360 97.700 5.360 97.700 5.260 97.695 5.260 97.695 2.520 97.700 2.520 97.700 2.420 97.990 2.420 ;
      POLYGON 98.170 7.170 96.795 7.170 96.795 10.500 96.790 10.500 96.790 10.600 96.500 10.600 96.500 10.500 96.495 10.500 96.495 7.170 96.320 7.170 96.320 5.615 98.170 5.615 ;
      POLYGON 98.855 2.940 98.860 2.940 98.860 7.530 98.855 7.530 98.855 7.630 98.565 7.630 98.565 7.530 98.560 7.530 98.560 2.940 98.565 2.940 98.565 2.840 98.855 2.840 ;
      POLYGON 101.690 0.420 101.695 0.420 101.695 5.615 103.070 5.615 103.070 7.170 101.220 7.170 101.220 5.615 101.395 5.615 101.395 0.420 101.400 0.420 101.400 0.320 101.690 0.320 ;
      POLYGON 102.890 2.520 102.895 2.520 102.895 5.260 102.890 5.260 102.890 5.360 102.600 5.360 102.600 5.260 102.595 5.260 102.595 2.520 102.600 2.520 102.600 2.420 102.890 2.420 ;
      POLYGON 107.790 2.520 107.795 2.520 107.795 5.260 107.790 5.260 107.790 5.360 107.500 5.360 107.500 5.260 107.495 5.260 107.495 2.520 107.500 2.520 107.500 2.420 107.790 2.420 ;
      POLYGON 107.970 7.170 106.595 7.170 106.595 10.500 106.590 10.500 106.590 10.600 106.300 10.600 106.300 10.500 106.295 10.500 106.295 7.170 106.120 7.170 106.120 5.615 107.970 5.615 ;
      POLYGON 108.655 2.940 108.660 2.940 108.660 7.530 108.655 7.530 108.655 7.630 108.365 7.630 108.365 7.530 108.360 7.530 108.360 2.940 108.365 2.940 108.365 2.840 108.655 2.840 ;
      POLYGON 112.690 2.520 112.695 2.520 112.695 5.260 112.690 5.260 112.690 5.360 112.400 5.360 112.400 5.260 112.395 5.260 112.395 2.520 112.400 2.520 112.400 2.420 112.690 2.420 ;
      POLYGON 112.870 7.170 111.495 7.170 111.495 10.500 111.490 10.500 111.490 10.600 111.200 10.600 111.200 10.500 111.195 10.500 111.195 7.170 111.020 7.170 111.020 5.615 112.870 5.615 ;
      POLYGON 113.555 2.940 113.560 2.940 113.560 7.530 113.555 7.530 113.555 7.630 113.265 7.630 113.265 7.530 113.260 7.530 113.260 2.940 113.265 2.940 113.265 2.840 113.555 2.840 ;
      POLYGON 117.590 2.520 117.595 2.520 117.595 5.260 117.590 5.260 117.590 5.360 117.300 5.360 117.300 5.260 117.295 5.260 117.295 2.520 117.300 2.520 117.300 2.420 117.590 2.420 ;
      POLYGON 117.770 7.170 116.395 7.170 116.395 10.500 116.390 10.500 116.390 10.600 116.100 10.600 116.100 10.500 116.095 10.500 116.095 7.170 115.920 7.170 115.920 5.615 117.770 5.615 ;
      POLYGON 118.455 2.940 118.460 2.940 118.460 7.530 118.455 7.530 118.455 7.630 118.165 7.630 118.165 7.530 118.160 7.530 118.160 2.940 118.165 2.940 118.165 2.840 118.455 2.840 ;
      POLYGON 122.490 2.520 122.495 2.520 122.495 5.260 122.490 5.260 122.490 5.360 122.200 5.360 122.200 5.260 122.195 5.260 122.195 2.520 122.200 2.520 122.200 2.420 122.490 2.420 ;
      POLYGON 122.670 7.170 121.295 7.170 121.295 10.500 121.290 10.500 121.290 10.600 121.000 10.600 121.000 10.500 120.995 10.500 120.995 7.170 120.820 7.170 120.820 5.615 122.670 5.615 ;
      POLYGON 123.355 2.940 123.360 2.940 123.360 7.530 123.355 7.530 123.355 7.630 123.065 7.630 123.065 7.530 123.060 7.530 123.060 2.940 123.065 2.940 123.065 2.840 123.355 2.840 ;
      POLYGON 126.190 0.420 126.195 0.420 126.195 5.615 127.570 5.615 127.570 7.170 125.720 7.170 125.720 5.615 125.895 5.615 125.895 0.420 125.900 0.420 125.900 0.320 126.190 0.320 ;
      POLYGON 127.390 2.520 127.395 2.520 127.395 5.260 127.390 5.260 127.390 5.360 127.100 5.360 127.100 5.260 127.095 5.260 127.095 2.520 127.100 2.520 127.100 2.420 127.390 2.420 ;
      POLYGON 132.290 2.520 132.295 2.520 132.295 5.260 132.290 5.260 132.290 5.360 132.000 5.360 132.000 5.260 131.995 5.260 131.995 2.520 132.000 2.520 132.000 2.420 132.290 2.420 ;
      POLYGON 132.470 7.170 131.095 7.170 131.095 10.500 131.090 10.500 131.090 10.600 130.800 10.600 130.800 10.500 130.795 10.500 130.795 7.170 130.620 7.170 130.620 5.615 132.470 5.615 ;
      POLYGON 133.155 2.940 133.160 2.940 133.160 7.530 133.155 7.530 133.155 7.630 132.865 7.630 132.865 7.530 132.860 7.530 132.860 2.940 132.865 2.940 132.865 2.840 133.155 2.840 ;
      POLYGON 137.190 2.520 137.195 2.520 137.195 5.260 137.190 5.260 137.190 5.360 136.900 5.360 136.900 5.260 136.895 5.260 136.895 2.520 136.900 2.520 136.900 2.420 137.190 2.420 ;
      POLYGON 137.370 7.170 135.995 7.170 135.995 10.500 135.990 10.500 135.990 10.600 135.700 10.600 135.700 10.500 135.695 10.500 135.695 7.170 135.520 7.170 135.520 5.615 137.370 5.615 ;
      POLYGON 138.055 2.940 138.060 2.940 138.060 7.530 138.055 7.530 138.055 7.630 137.765 7.630 137.765 7.530 137.760 7.530 137.760 2.940 137.765 2.940 137.765 2.840 138.055 2.840 ;
      POLYGON 142.090 2.520 142.095 2.520 142.095 5.260 142.090 5.260 142.090 5.360 141.800 5.360 141.800 5.260 141.795 5.260 141.795 2.520 141.800 2.520 141.800 2.420 142.090 2.420 ;
      POLYGON 142.270 7.170 140.895 7.170 140.895 10.500 140.890 10.500 140.890 10.600 140.600 10.600 140.600 10.500 140.595 10.500 140.595 7.170 140.420 7.170 140.420 5.615 142.270 5.615 ;
      POLYGON 142.955 2.940 142.960 2.940 142.960 7.530 142.955 7.530 142.955 7.630 142.665 7.630 142.665 7.530 142.660 7.530 142.660 2.940 142.665 2.940 142.665 2.840 142.955 2.840 ;
      POLYGON 146.990 2.520 146.995 2.520 146.995 5.260 146.990 5.260 146.990 5.360 146.700 5.360 146.700 5.260 146.695 5.260 146.695 2.520 146.700 2.520 146.700 2.420 146.990 2.420 ;
      POLYGON 147.170 7.170 145.795 7.170 145.795 10.500 145.790 10.500 145.790 10.600 145.500 10.600 145.500 10.500 145.495 10.500 145.495 7.170 145.320 7.170 145.320 5.615 147.170 5.615 ;
      POLYGON 147.855 2.940 147.860 2.940 147.860 7.530 147.855 7.530 147.855 7.630 147.565 7.630 147.565 7.530 147.560 7.530 147.560 2.940 147.565 2.940 147.565 2.840 147.855 2.840 ;
      POLYGON 150.690 0.420 150.695 0.420 150.695 5.615 152.070 5.615 152.070 7.170 150.220 7.170 150.220 5.615 150.395 5.615 150.395 0.420 150.400 0.420 150.400 0.320 150.690 0.320 ;
      POLYGON 151.890 2.520 151.895 2.520 151.895 5.260 151.890 5.260 151.890 5.360 151.600 5.360 151.600 5.260 151.595 5.260 151.595 2.520 151.600 2.520 151.600 2.420 151.890 2.420 ;
      POLYGON 156.790 2.520 156.795 2.520 156.795 5.260 156.790 5.260 156.790 5.360 156.500 5.360 156.500 5.260 156.495 5.260 156.495 2.520 156.500 2.520 156.500 2.420 156.790 2.420 ;
      POLYGON 156.970 7.170 155.595 7.170 155.595 10.500 155.590 10.500 155.590 10.600 155.300 10.600 155.300 10.500 155.295 10.500 155.295 7.170 155.120 7.170 155.120 5.615 156.970 5.615 ;
      POLYGON 157.655 2.940 157.660 2.940 157.660 7.530 157.655 7.530 157.655 7.630 157.365 7.630 157.365 7.530 157.360 7.530 157.360 2.940 157.365 2.940 157.365 2.840 157.655 2.840 ;
      POLYGON 161.690 2.520 161.695 2.520 161.695 5.260 161.690 5.260 161.690 5.360 161.400 5.360 161.400 5.260 161.395 5.260 161.395 2.520 161.400 2.520 161.400 2.420 161.690 2.420 ;
      POLYGON 161.870 7.170 160.495 7.170 160.495 10.500 160.490 10.500 160.490 10.600 160.200 10.600 160.200 10.500 160.195 10.500 160.195 7.170 160.020 7.170 160.020 5.615 161.870 5.615 ;
      POLYGON 162.555 2.940 162.560 2.940 162.560 7.530 162.555 7.530 162.555 7.630 162.265 7.630 162.265 7.530 162.260 7.530 162.260 2.940 162.265 2.940 162.265 2.840 162.555 2.840 ;
      POLYGON 165.390 0.420 165.395 0.420 165.395 5.615 166.770 5.615 166.770 7.170 164.920 7.170 164.920 5.615 165.095 5.615 165.095 0.420 165.100 0.420 165.100 0.320 165.390 0.320 ;
      POLYGON 166.590 2.940 166.595 2.940 166.595 5.260 166.590 5.260 166.590 5.360 166.300 5.360 166.300 5.260 166.295 5.260 166.295 2.940 166.300 2.940 166.300 2.840 166.590 2.840 ;
      POLYGON 166.590 7.530 166.595 7.530 166.595 10.080 166.590 10.080 166.590 10.180 166.300 10.180 166.300 10.080 166.295 10.080 166.295 7.530 166.300 7.530 166.300 7.430 166.590 7.430 ;
      POLYGON 170.290 0.420 170.295 0.420 170.295 5.615 171.670 5.615 171.670 7.170 169.820 7.170 169.820 5.615 169.995 5.615 169.995 0.420 170.000 0.420 170.000 0.320 170.290 0.320 ;
      POLYGON 171.490 2.940 171.495 2.940 171.495 5.260 171.490 5.260 171.490 5.360 171.200 5.360 171.200 5.260 171.195 5.260 171.195 2.940 171.200 2.940 171.200 2.840 171.490 2.840 ;
      POLYGON 171.490 7.530 171.495 7.530 171.495 10.080 171.490 10.080 171.490 10.180 171.200 10.180 171.200 10.080 171.195 10.080 171.195 7.530 171.200 7.530 171.200 7.430 171.490 7.430 ;
      POLYGON 175.190 0.420 175.195 0.420 175.195 5.615 176.570 5.615 176.570 7.170 174.720 7.170 174.720 5.615 174.895 5.615 174.895 0.420 174.900 0.420 174.900 0.320 175.190 0.320 ;
      POLYGON 176.390 2.940 176.395 2.940 176.395 5.260 176.390 5.260 176.390 5.360 176.100 5.360 176.100 5.260 176.095 5.260 176.095 2.940 176.100 2.940 176.100 2.840 176.390 2.840 ;
      POLYGON 176.390 7.530 176.395 7.530 176.395 10.080 176.390 10.080 176.390 10.180 176.100 10.180 176.100 10.080 176.095 10.080 176.095 7.530 176.100 7.530 176.100 7.430 176.390 7.430 ;
      POLYGON 180.090 0.420 180.095 0.420 180.095 5.615 181.470 5.615 181.470 7.170 179.620 7.170 179.620 5.615 179.795 5.615 179.795 0.420 179.800 0.420 179.800 0.320 180.090 0.320 ;
      POLYGON 181.290 2.940 181.295 2.940 181.295 5.260 181.290 5.260 181.290 5.360 181.000 5.360 181.000 5.260 180.995 5.260 180.995 2.940 181.000 2.940 181.000 2.840 181.290 2.840 ;
      POLYGON 181.290 7.530 181.295 7.530 181.295 10.080 181.290 10.080 181.290 10.180 181.000 10.180 181.000 10.080 180.995 10.080 180.995 7.530 181.000 7.530 181.000 7.430 181.290 7.430 ;
      POLYGON 184.990 0.420 184.995 0.420 184.995 5.615 186.370 5.615 186.370 7.170 184.520 7.170 184.520 5.615 184.695 5.615 184.695 0.420 184.700 0.420 184.700 0.320 184.990 0.320 ;
      POLYGON 186.190 2.940 186.195 2.940 186.195 5.260 186.190 5.260 186.190 5.360 185.900 5.360 185.900 5.260 185.895 5.260 185.895 2.940 185.900 2.940 185.900 2.840 186.190 2.840 ;
      POLYGON 186.190 7.530 186.195 7.530 186.195 10.080 186.190 10.080 186.190 10.180 185.900 10.180 185.900 10.080 185.895 10.080 185.895 7.530 185.900 7.530 185.900 7.430 186.190 7.430 ;
      POLYGON 189.890 0.420 189.895 0.420 189.895 5.615 191.270 5.615 191.270 7.170 189.420 7.170 189.420 5.615 189.595 5.615 189.595 0.420 189.600 0.420 189.600 0.320 189.890 0.320 ;
      POLYGON 191.090 2.940 191.095 2.940 191.095 5.260 191.090 5.260 191.090 5.360 190.800 5.360 190.800 5.260 190.795 5.260 190.795 2.940 190.800 2.940 190.800 2.840 191.090 2.840 ;
      POLYGON 191.090 7.530 191.095 7.530 191.095 10.080 191.090 10.080 191.090 10.180 190.800 10.180 190.800 10.080 190.795 10.080 190.795 7.530 190.800 7.530 190.800 7.430 191.090 7.430 ;
      POLYGON 194.790 0.420 194.795 0.420 194.795 5.615 196.170 5.615 196.170 7.170 194.320 7.170 194.320 5.615 194.495 5.615 194.495 0.420 194.500 0.420 194.500 0.320 194.790 0.320 ;
      POLYGON 195.990 2.940 195.995 2.940 195.995 5.260 195.990 5.260 195.990 5.360 195.700 5.360 195.700 5.260 195.695 5.260 195.695 2.940 195.700 2.940 195.700 2.840 195.990 2.840 ;
      POLYGON 195.990 7.530 195.995 7.530 195.995 10.080 195.990 10.080 195.990 10.180 195.700 10.180 195.700 10.080 195.695 10.080 195.695 7.530 195.700 7.530 195.700 7.430 195.990 7.430 ;
      POLYGON 199.690 0.420 199.695 0.420 199.695 5.615 201.070 5.615 201.070 7.170 199.220 7.170 199.220 5.615 199.395 5.615 199.395 0.420 199.400 0.420 199.400 0.320 199.690 0.320 ;
      POLYGON 200.890 2.940 200.895 2.940 200.895 5.260 200.890 5.260 200.890 5.360 200.600 5.360 200.600 5.260 200.595 5.260 200.595 2.940 200.600 2.940 200.600 2.840 200.890 2.840 ;
      POLYGON 200.890 7.530 200.895 7.530 200.895 10.080 200.890 10.080 200.890 10.180 200.600 10.180 200.600 10.080 200.595 10.080 200.595 7.530 200.600 7.530 200.600 7.430 200.890 7.430 ;
      POLYGON 205.790 3.360 205.795 3.360 205.795 5.260 205.790 5.260 205.790 5.360 205.500 5.360 205.500 5.260 205.495 5.260 205.495 3.360 205.500 3.360 205.500 3.260 205.790 3.260 ;
      POLYGON 205.970 7.170 204.595 7.170 204.595 10.080 204.590 10.080 204.590 10.180 204.300 10.180 204.300 10.080 204.295 10.080 204.295 7.170 204.120 7.170 204.120 5.615 205.970 5.615 ;
      POLYGON 209.490 1.680 209.495 1.680 209.495 5.615 210.870 5.615 210.870 7.170 209.020 7.170 209.020 5.615 209.195 5.615 209.195 1.680 209.200 1.680 209.200 1.580 209.490 1.580 ;
      POLYGON 210.690 3.360 210.695 3.360 210.695 5.260 210.690 5.260 210.690 5.360 210.400 5.360 210.400 5.260 210.395 5.260 210.395 3.360 210.400 3.360 210.400 3.260 210.690 3.260 ;
      POLYGON 210.690 7.530 210.695 7.530 210.695 9.660 210.690 9.660 210.690 9.760 210.400 9.760 210.400 9.660 210.395 9.660 210.395 7.530 210.400 7.530 210.400 7.430 210.690 7.430 ;
      POLYGON 214.390 1.680 214.395 1.680 214.395 5.615 215.770 5.615 215.770 7.170 213.920 7.170 213.920 5.615 214.095 5.615 214.095 1.680 214.100 1.680 214.100 1.580 214.390 1.580 ;
      POLYGON 215.590 3.360 215.595 3.360 215.595 5.260 215.590 5.260 215.590 5.360 215.300 5.360 215.300 5.260 215.295 5.260 215.295 3.360 215.300 3.360 215.300 3.260 215.590 3.260 ;
      POLYGON 215.590 7.530 215.595 7.530 215.595 9.660 215.590 9.660 215.590 9.760 215.300 9.760 215.300 9.660 215.295 9.660 215.295 7.530 215.300 7.530 215.300 7.430 215.590 7.430 ;
      POLYGON 219.290 1.680 219.295 1.680 219.295 5.615 220.670 5.615 220.670 7.170 218.820 7.170 218.820 5.615 218.995 5.615 218.995 1.680 219.000 1.680 219.000 1.580 219.290 1.580 ;
      POLYGON 220.490 3.360 220.495 3.360 220.495 5.260 220.490 5.260 220.490 5.360 220.200 5.360 220.200 5.260 220.195 5.260 220.195 3.360 220.200 3.360 220.200 3.260 220.490 3.260 ;
      POLYGON 220.490 7.530 220.495 7.530 220.495 9.660 220.490 9.660 220.490 9.760 220.200 9.760 220.200 9.660 220.195 9.660 220.195 7.530 220.200 7.530 220.200 7.430 220.490 7.430 ;
      POLYGON 224.190 1.680 224.195 1.680 224.195 5.615 225.570 5.615 225.570 7.170 223.720 7.170 223.720 5.615 223.895 5.615 223.895 1.680 223.900 1.680 223.900 1.580 224.190 1.580 ;
      POLYGON 225.390 3.360 225.395 3.360 225.395 5.260 225.390 5.260 225.390 5.360 225.100 5.360 225.100 5.260 225.095 5.260 225.095 3.360 225.100 3.360 225.100 3.260 225.390 3.260 ;
      POLYGON 225.390 7.530 225.395 7.530 225.395 9.660 225.390 9.660 225.390 9.760 225.100 9.760 225.100 9.660 225.095 9.660 225.095 7.530 225.100 7.530 225.100 7.430 225.390 7.430 ;
      POLYGON 230.290 7.640 230.295 7.640 230.295 9.240 230.290 9.240 230.290 9.340 230.000 9.340 230.000 9.240 229.995 9.240 229.995 7.640 230.000 7.640 230.000 7.540 230.290 7.540 ;
      POLYGON 232.320 7.170 229.095 7.170 229.095 9.660 229.090 9.660 229.090 9.760 228.800 9.760 228.800 9.660 228.795 9.660 228.795 7.170 228.620 7.170 228.620 5.615 232.320 5.615 ;
      POLYGON 237.040 7.640 237.045 7.640 237.045 12.180 237.040 12.180 237.040 12.280 236.750 12.280 236.750 12.180 236.745 12.180 236.745 7.640 236.750 7.640 236.750 7.540 237.040 7.540 ;
      POLYGON 239.070 7.170 235.845 7.170 235.845 9.240 235.840 9.240 235.840 9.340 235.550 9.340 235.550 9.240 235.545 9.240 235.545 7.170 235.370 7.170 235.370 5.615 239.070 5.615 ;
  END
END fc_bias_1

END LIBRARY
