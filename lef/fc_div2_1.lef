VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_div2_1 0 0 ;
  SIZE 460.320 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 460.320 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 460.320 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias from fc_bias_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 460.320 1.930 ;
    END
  END VB
  PIN CK
    # clock, C-level, Q toggles on its rising edge
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 225.960 11.145 226.200 11.745 ;
    END
  END CK
  PIN CK_N
    # clock complement, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 236.040 11.145 236.280 11.745 ;
    END
  END CK_N
  PIN Q
    # output at half the clock frequency, C-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 259.080 1.745 259.320 4.765 ;
    END
  END Q
  PIN Q_N
    # output complement, C-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 259.560 1.745 259.800 3.085 ;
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
      RECT 52.655 4.095 96.145 4.305 ;
      RECT 96.375 5.615 97.075 7.170 ;
      POLYGON 97.700 5.380 97.595 5.380 97.595 7.410 97.650 7.410 97.650 7.650 95.800 7.650 95.800 7.410 97.295 7.410 97.295 5.380 95.750 5.380 95.750 5.140 97.700 5.140 ;
      RECT 101.275 5.615 101.975 7.170 ;
      RECT 100.700 7.410 102.550 7.650 ;
      RECT 100.650 5.140 103.345 5.380 ;
      RECT 106.175 5.615 106.875 7.170 ;
      RECT 105.600 7.410 107.450 7.650 ;
      RECT 105.550 5.140 108.145 5.380 ;
      RECT 111.075 5.615 111.775 7.170 ;
      RECT 110.500 7.410 112.350 7.650 ;
      RECT 110.450 5.140 112.945 5.380 ;
      RECT 56.015 3.675 115.825 3.885 ;
      RECT 115.975 5.615 116.675 7.170 ;
      RECT 115.400 7.410 117.250 7.650 ;
      RECT 115.350 5.140 118.225 5.380 ;
      RECT 120.875 5.615 121.575 7.170 ;
      RECT 120.300 7.410 122.150 7.650 ;
      RECT 120.250 5.140 123.025 5.380 ;
      RECT 125.775 5.615 126.475 7.170 ;
      RECT 125.200 7.410 127.050 7.650 ;
      RECT 125.150 5.140 127.825 5.380 ;
      RECT 130.675 5.615 131.375 7.170 ;
      RECT 130.100 7.410 131.950 7.650 ;
      RECT 130.050 5.140 132.625 5.380 ;
      RECT 69.455 2.415 135.505 2.625 ;
      RECT 135.575 5.615 136.275 7.170 ;
      RECT 135.000 7.410 136.850 7.650 ;
      RECT 134.950 5.140 137.425 5.380 ;
      RECT 82.895 1.995 140.305 2.205 ;
      RECT 140.475 5.615 141.175 7.170 ;
      POLYGON 141.800 5.380 141.695 5.380 141.695 7.410 141.750 7.410 141.750 7.650 139.900 7.650 139.900 7.410 141.395 7.410 141.395 5.380 139.850 5.380 139.850 5.140 141.800 5.140 ;
      RECT 146.045 0.840 146.755 1.620 ;
      RECT 146.045 11.180 149.155 11.480 ;
      RECT 148.445 1.320 151.555 1.620 ;
      RECT 150.845 11.180 151.555 11.480 ;
      RECT 156.375 5.615 157.075 7.170 ;
      RECT 155.750 5.140 157.700 5.380 ;
      RECT 155.800 7.410 158.545 7.650 ;
      RECT 161.275 5.615 161.975 7.170 ;
      RECT 160.650 5.140 162.600 5.380 ;
      RECT 160.700 7.410 163.345 7.650 ;
      RECT 166.175 5.615 166.875 7.170 ;
      RECT 165.550 5.140 167.500 5.380 ;
      RECT 165.600 7.410 168.145 7.650 ;
      RECT 121.775 8.715 171.025 8.925 ;
      RECT 171.075 5.615 171.775 7.170 ;
      RECT 170.450 5.140 172.400 5.380 ;
      RECT 170.500 7.410 172.945 7.650 ;
      RECT 177.040 1.320 182.000 1.620 ;
      RECT 177.040 5.180 182.000 5.480 ;
      RECT 183.280 1.320 188.240 1.620 ;
      RECT 183.280 5.180 188.240 5.480 ;
      RECT 193.060 5.615 193.760 7.170 ;
      RECT 192.435 5.140 194.385 5.380 ;
      RECT 192.485 7.410 195.025 7.650 ;
      RECT 197.960 5.615 198.660 7.170 ;
      RECT 197.335 5.140 199.285 5.380 ;
      RECT 197.385 7.410 199.825 7.650 ;
      RECT 202.860 5.615 203.560 7.170 ;
      RECT 202.235 5.140 204.185 5.380 ;
      RECT 202.285 7.410 205.105 7.650 ;
      RECT 207.760 5.615 208.460 7.170 ;
      RECT 207.135 5.140 209.085 5.380 ;
      RECT 207.185 7.410 209.905 7.650 ;
      RECT 212.660 5.615 213.360 7.170 ;
      RECT 212.035 5.140 213.985 5.380 ;
      RECT 212.085 7.410 214.705 7.650 ;
      RECT 102.095 8.295 217.585 8.505 ;
      RECT 217.560 5.615 218.260 7.170 ;
      RECT 216.935 5.140 218.885 5.380 ;
      RECT 216.985 7.410 219.505 7.650 ;
      RECT 122.735 10.395 222.385 10.605 ;
      RECT 222.460 5.615 223.160 7.170 ;
      RECT 221.885 7.410 223.735 7.650 ;
      RECT 221.835 5.140 224.305 5.380 ;
      RECT 227.360 5.615 228.060 7.170 ;
      RECT 226.785 7.410 228.635 7.650 ;
      RECT 226.735 5.140 229.585 5.380 ;
      RECT 224.015 11.235 229.585 11.445 ;
      RECT 91.055 9.555 231.985 9.765 ;
      RECT 232.260 5.615 232.960 7.170 ;
      RECT 231.685 7.410 233.535 7.650 ;
      RECT 231.635 5.140 234.385 5.380 ;
      RECT 237.160 5.615 237.860 7.170 ;
      RECT 236.585 7.410 238.435 7.650 ;
      RECT 236.535 5.140 239.185 5.380 ;
      RECT 234.095 11.235 239.185 11.445 ;
      RECT 242.060 5.615 242.760 7.170 ;
      RECT 241.435 5.140 243.385 5.380 ;
      RECT 241.485 7.410 243.985 7.650 ;
      RECT 246.960 5.615 247.660 7.170 ;
      RECT 246.335 5.140 248.285 5.380 ;
      RECT 246.385 7.410 248.785 7.650 ;
      RECT 251.860 5.615 252.560 7.170 ;
      RECT 158.255 3.675 253.105 3.885 ;
      RECT 251.235 5.140 253.185 5.380 ;
      RECT 251.285 7.410 254.065 7.650 ;
      RECT 256.760 5.615 257.460 7.170 ;
      RECT 256.135 5.140 258.085 5.380 ;
      RECT 256.185 7.410 258.865 7.650 ;
      RECT 261.660 5.615 262.360 7.170 ;
      RECT 261.035 5.140 262.985 5.380 ;
      RECT 261.085 7.410 263.665 7.650 ;
      RECT 266.560 5.615 267.260 7.170 ;
      RECT 157.295 1.995 267.505 2.205 ;
      RECT 265.935 5.140 267.885 5.380 ;
      RECT 265.985 7.410 268.465 7.650 ;
      RECT 272.080 1.320 277.040 1.620 ;
      RECT 272.080 5.180 277.040 5.480 ;
      RECT 278.320 1.320 283.280 1.620 ;
      RECT 278.320 5.180 283.280 5.480 ;
      RECT 288.100 5.615 288.800 7.170 ;
      RECT 287.475 5.140 289.425 5.380 ;
      RECT 287.525 7.410 290.065 7.650 ;
      RECT 293.000 5.615 293.700 7.170 ;
      RECT 292.375 5.140 294.325 5.380 ;
      RECT 292.425 7.410 294.865 7.650 ;
      RECT 297.900 5.615 298.600 7.170 ;
      RECT 297.275 5.140 299.225 5.380 ;
      RECT 297.325 7.410 300.145 7.650 ;
      RECT 302.800 5.615 303.500 7.170 ;
      RECT 208.655 4.515 303.985 4.725 ;
      RECT 302.175 5.140 304.125 5.380 ;
      RECT 193.775 2.835 304.945 3.045 ;
      RECT 302.225 7.410 304.945 7.650 ;
      RECT 308.765 11.180 309.475 11.480 ;
      RECT 308.765 1.320 311.875 1.620 ;
      RECT 313.565 0.840 314.275 1.620 ;
      RECT 311.165 11.180 314.275 11.480 ;
      RECT 319.095 5.615 319.795 7.170 ;
      POLYGON 320.420 5.380 320.315 5.380 320.315 7.410 320.370 7.410 320.370 7.650 318.520 7.650 318.520 7.410 320.015 7.410 320.015 5.380 318.470 5.380 318.470 5.140 320.420 5.140 ;
      RECT 323.995 5.615 324.695 7.170 ;
      RECT 323.420 7.410 325.270 7.650 ;
      RECT 323.370 5.140 326.065 5.380 ;
      RECT 328.895 5.615 329.595 7.170 ;
      RECT 328.320 7.410 330.170 7.650 ;
      RECT 328.270 5.140 330.865 5.380 ;
      RECT 333.795 5.615 334.495 7.170 ;
      RECT 333.220 7.410 335.070 7.650 ;
      RECT 333.170 5.140 335.665 5.380 ;
      RECT 338.695 5.615 339.395 7.170 ;
      RECT 287.855 8.715 339.505 8.925 ;
      RECT 338.120 7.410 339.970 7.650 ;
      RECT 338.070 5.140 340.945 5.380 ;
      RECT 236.975 9.555 340.945 9.765 ;
      RECT 343.595 5.615 344.295 7.170 ;
      RECT 343.020 7.410 344.870 7.650 ;
      RECT 342.970 5.140 345.745 5.380 ;
      RECT 348.495 5.615 349.195 7.170 ;
      RECT 347.920 7.410 349.770 7.650 ;
      RECT 347.870 5.140 350.545 5.380 ;
      RECT 353.395 5.615 354.095 7.170 ;
      RECT 352.820 7.410 354.670 7.650 ;
      RECT 352.770 5.140 355.345 5.380 ;
      RECT 358.295 5.615 358.995 7.170 ;
      RECT 241.775 8.295 359.185 8.505 ;
      RECT 357.720 7.410 359.570 7.650 ;
      RECT 357.670 5.140 360.145 5.380 ;
      RECT 363.195 5.615 363.895 7.170 ;
      POLYGON 364.520 5.380 364.415 5.380 364.415 7.410 364.470 7.410 364.470 7.650 362.620 7.650 362.620 7.410 364.115 7.410 364.115 5.380 362.570 5.380 362.570 5.140 364.520 5.140 ;
      RECT 226.895 10.395 369.265 10.605 ;
      RECT 368.765 11.180 369.475 11.480 ;
      RECT 368.765 1.320 371.875 1.620 ;
      RECT 373.565 0.840 374.275 1.620 ;
      RECT 371.165 11.180 374.275 11.480 ;
      RECT 318.575 4.515 376.465 4.725 ;
      RECT 375.820 1.320 377.780 1.620 ;
      RECT 375.820 2.910 377.780 3.210 ;
      RECT 379.180 1.320 381.140 1.620 ;
      RECT 379.180 2.910 381.140 3.210 ;
      RECT 382.540 1.320 384.500 1.620 ;
      RECT 382.540 2.910 384.500 3.210 ;
      RECT 385.900 1.320 387.860 1.620 ;
      RECT 385.900 2.910 387.860 3.210 ;
      RECT 323.855 4.095 389.905 4.305 ;
      RECT 389.260 1.320 391.220 1.620 ;
      RECT 389.260 2.910 391.220 3.210 ;
      RECT 392.620 1.320 394.580 1.620 ;
      RECT 392.620 2.910 394.580 3.210 ;
      RECT 395.980 1.320 397.940 1.620 ;
      RECT 395.980 2.910 397.940 3.210 ;
      RECT 399.340 1.320 401.300 1.620 ;
      RECT 399.340 2.910 401.300 3.210 ;
      RECT 343.055 3.675 403.345 3.885 ;
      RECT 402.700 1.320 404.660 1.620 ;
      RECT 402.700 2.910 404.660 3.210 ;
      RECT 362.735 2.415 406.705 2.625 ;
      RECT 406.060 1.320 408.020 1.620 ;
      RECT 406.060 2.910 408.020 3.210 ;
      RECT 377.135 4.515 410.065 4.725 ;
      RECT 409.380 1.320 413.340 1.620 ;
      RECT 409.380 5.200 413.340 5.500 ;
      RECT 418.160 5.615 418.860 7.170 ;
      RECT 417.585 7.410 419.435 7.650 ;
      RECT 417.535 5.140 419.485 5.380 ;
      RECT 423.060 5.615 423.760 7.170 ;
      RECT 422.485 7.410 424.335 7.650 ;
      RECT 422.435 5.140 424.385 5.380 ;
      RECT 427.960 5.615 428.660 7.170 ;
      RECT 427.385 7.410 429.235 7.650 ;
      RECT 427.335 5.140 429.285 5.380 ;
      RECT 432.860 5.615 433.560 7.170 ;
      RECT 432.285 7.410 434.135 7.650 ;
      RECT 432.235 5.140 434.185 5.380 ;
      RECT 437.760 5.615 438.460 7.170 ;
      RECT 412.655 11.235 438.865 11.445 ;
      RECT 437.185 7.410 439.035 7.650 ;
      RECT 437.135 5.140 439.085 5.380 ;
      RECT 417.935 10.815 444.625 11.025 ;
      RECT 443.500 0.840 445.460 1.620 ;
      RECT 443.500 6.760 445.460 7.060 ;
      RECT 422.735 10.395 447.985 10.605 ;
      RECT 446.860 0.840 448.820 1.620 ;
      RECT 446.860 6.760 448.820 7.060 ;
      RECT 427.535 9.975 451.345 10.185 ;
      RECT 450.220 0.840 452.180 1.620 ;
      RECT 450.220 6.760 452.180 7.060 ;
      RECT 432.335 9.555 454.705 9.765 ;
      RECT 453.580 0.840 455.540 1.620 ;
      RECT 453.580 6.760 455.540 7.060 ;
      RECT 437.615 9.135 458.065 9.345 ;
      RECT 456.940 0.840 458.900 1.620 ;
      RECT 456.940 6.760 458.900 7.060 ;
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
      RECT 91.080 9.515 91.320 11.475 ;
      POLYGON 96.120 5.615 97.650 5.615 97.650 7.170 95.800 7.170 95.800 5.615 95.880 5.615 95.880 4.055 96.120 4.055 ;
      RECT 97.320 7.385 97.560 9.805 ;
      POLYGON 101.400 5.615 102.550 5.615 102.550 7.170 100.700 7.170 100.700 5.615 101.160 5.615 101.160 3.635 101.400 3.635 ;
      RECT 102.120 7.385 102.360 8.545 ;
      RECT 103.080 5.115 103.320 9.805 ;
      POLYGON 106.200 5.615 107.450 5.615 107.450 7.170 105.600 7.170 105.600 5.615 105.960 5.615 105.960 3.635 106.200 3.635 ;
      RECT 106.920 7.385 107.160 8.545 ;
      RECT 107.880 5.115 108.120 9.805 ;
      POLYGON 111.000 5.615 112.350 5.615 112.350 7.170 110.500 7.170 110.500 5.615 110.760 5.615 110.760 3.635 111.000 3.635 ;
      RECT 111.720 7.385 111.960 8.545 ;
      RECT 112.680 5.115 112.920 9.805 ;
      POLYGON 115.800 5.615 117.250 5.615 117.250 7.170 115.400 7.170 115.400 5.615 115.560 5.615 115.560 3.635 115.800 3.635 ;
      RECT 116.520 7.385 116.760 8.545 ;
      RECT 117.960 5.115 118.200 9.805 ;
      POLYGON 120.600 5.615 122.150 5.615 122.150 7.170 120.300 7.170 120.300 5.615 120.360 5.615 120.360 2.375 120.600 2.375 ;
      RECT 121.800 7.385 122.040 8.965 ;
      RECT 122.760 5.115 123.000 10.645 ;
      POLYGON 125.880 5.615 127.050 5.615 127.050 7.170 125.200 7.170 125.200 5.615 125.640 5.615 125.640 2.375 125.880 2.375 ;
      RECT 126.600 7.385 126.840 8.965 ;
      RECT 127.560 5.115 127.800 10.645 ;
      POLYGON 130.680 5.615 131.950 5.615 131.950 7.170 130.100 7.170 130.100 5.615 130.440 5.615 130.440 2.375 130.680 2.375 ;
      RECT 131.400 7.385 131.640 8.965 ;
      RECT 132.360 5.115 132.600 10.645 ;
      POLYGON 135.480 5.615 136.850 5.615 136.850 7.170 135.000 7.170 135.000 5.615 135.240 5.615 135.240 2.375 135.480 2.375 ;
      RECT 136.200 7.385 136.440 8.965 ;
      RECT 137.160 5.115 137.400 10.645 ;
      POLYGON 140.280 5.615 141.750 5.615 141.750 7.170 139.900 7.170 139.900 5.615 140.040 5.615 140.040 1.955 140.280 1.955 ;
      RECT 141.480 7.385 141.720 10.645 ;
      RECT 151.080 10.355 151.320 11.475 ;
      RECT 157.320 1.955 157.560 5.405 ;
      POLYGON 157.650 7.170 156.120 7.170 156.120 8.965 155.880 8.965 155.880 7.170 155.800 7.170 155.800 5.615 157.650 5.615 ;
      RECT 158.280 3.635 158.520 7.675 ;
      RECT 162.120 1.955 162.360 5.405 ;
      POLYGON 162.550 7.170 161.400 7.170 161.400 8.965 161.160 8.965 161.160 7.170 160.700 7.170 160.700 5.615 162.550 5.615 ;
      RECT 163.080 3.635 163.320 7.675 ;
      RECT 166.920 3.635 167.160 5.405 ;
      POLYGON 167.450 7.170 166.200 7.170 166.200 8.965 165.960 8.965 165.960 7.170 165.600 7.170 165.600 5.615 167.450 5.615 ;
      RECT 167.880 1.955 168.120 7.675 ;
      RECT 171.720 3.635 171.960 5.405 ;
      POLYGON 172.350 7.170 171.000 7.170 171.000 8.965 170.760 8.965 170.760 7.170 170.500 7.170 170.500 5.615 172.350 5.615 ;
      RECT 172.680 1.955 172.920 7.675 ;
      RECT 177.480 1.325 177.720 2.245 ;
      RECT 181.320 5.185 181.560 12.325 ;
      RECT 183.720 1.325 183.960 3.925 ;
      RECT 187.560 5.185 187.800 12.325 ;
      RECT 193.800 2.795 194.040 5.405 ;
      POLYGON 194.335 7.170 193.080 7.170 193.080 8.545 192.840 8.545 192.840 7.170 192.485 7.170 192.485 5.615 194.335 5.615 ;
      RECT 194.760 3.635 195.000 7.675 ;
      RECT 198.600 2.795 198.840 5.405 ;
      POLYGON 199.235 7.170 197.880 7.170 197.880 8.545 197.640 8.545 197.640 7.170 197.385 7.170 197.385 5.615 199.235 5.615 ;
      RECT 199.560 3.635 199.800 7.675 ;
      RECT 203.400 2.795 203.640 5.405 ;
      POLYGON 204.135 7.170 202.680 7.170 202.680 8.545 202.440 8.545 202.440 7.170 202.285 7.170 202.285 5.615 204.135 5.615 ;
      RECT 204.840 3.635 205.080 7.675 ;
      RECT 208.680 4.475 208.920 5.405 ;
      POLYGON 209.035 7.170 207.480 7.170 207.480 8.545 207.240 8.545 207.240 7.170 207.185 7.170 207.185 5.615 209.035 5.615 ;
      RECT 209.640 1.955 209.880 7.675 ;
      RECT 213.480 4.475 213.720 5.405 ;
      POLYGON 213.935 7.170 212.760 7.170 212.760 8.545 212.520 8.545 212.520 7.170 212.085 7.170 212.085 5.615 213.935 5.615 ;
      RECT 214.440 1.955 214.680 7.675 ;
      RECT 218.280 4.475 218.520 5.405 ;
      POLYGON 218.835 7.170 217.560 7.170 217.560 8.545 217.320 8.545 217.320 7.170 216.985 7.170 216.985 5.615 218.835 5.615 ;
      RECT 219.240 1.955 219.480 7.675 ;
      RECT 223.080 7.385 223.320 12.325 ;
      POLYGON 223.735 7.170 222.360 7.170 222.360 10.645 222.120 10.645 222.120 7.170 221.885 7.170 221.885 5.615 223.735 5.615 ;
      RECT 224.040 5.115 224.280 11.485 ;
      RECT 228.360 7.385 228.600 12.325 ;
      POLYGON 228.635 7.170 227.160 7.170 227.160 10.645 226.920 10.645 226.920 7.170 226.785 7.170 226.785 5.615 228.635 5.615 ;
      RECT 229.320 5.115 229.560 11.485 ;
      RECT 233.160 7.385 233.400 12.325 ;
      POLYGON 233.535 7.170 231.960 7.170 231.960 9.805 231.720 9.805 231.720 7.170 231.685 7.170 231.685 5.615 233.535 5.615 ;
      RECT 234.120 5.115 234.360 11.485 ;
      RECT 237.960 7.385 238.200 12.325 ;
      POLYGON 238.435 7.170 237.240 7.170 237.240 9.805 237.000 9.805 237.000 7.170 236.585 7.170 236.585 5.615 238.435 5.615 ;
      RECT 238.920 5.115 239.160 11.485 ;
      RECT 242.760 3.635 243.000 5.405 ;
      POLYGON 243.335 7.170 242.040 7.170 242.040 8.545 241.800 8.545 241.800 7.170 241.485 7.170 241.485 5.615 243.335 5.615 ;
      RECT 243.720 4.475 243.960 7.675 ;
      RECT 247.560 3.635 247.800 5.405 ;
      POLYGON 248.235 7.170 246.840 7.170 246.840 8.545 246.600 8.545 246.600 7.170 246.385 7.170 246.385 5.615 248.235 5.615 ;
      RECT 248.520 4.475 248.760 7.675 ;
      RECT 252.840 3.635 253.080 5.405 ;
      POLYGON 253.135 7.170 251.640 7.170 251.640 8.545 251.400 8.545 251.400 7.170 251.285 7.170 251.285 5.615 253.135 5.615 ;
      RECT 253.800 4.475 254.040 7.675 ;
      RECT 257.640 1.955 257.880 5.405 ;
      POLYGON 258.035 7.170 256.920 7.170 256.920 8.545 256.680 8.545 256.680 7.170 256.185 7.170 256.185 5.615 258.035 5.615 ;
      RECT 258.600 2.795 258.840 7.675 ;
      RECT 262.440 1.955 262.680 5.405 ;
      POLYGON 262.935 7.170 261.720 7.170 261.720 8.545 261.480 8.545 261.480 7.170 261.085 7.170 261.085 5.615 262.935 5.615 ;
      RECT 263.400 2.795 263.640 7.675 ;
      RECT 267.240 1.955 267.480 5.405 ;
      POLYGON 267.835 7.170 266.520 7.170 266.520 8.545 266.280 8.545 266.280 7.170 265.985 7.170 265.985 5.615 267.835 5.615 ;
      RECT 268.200 2.795 268.440 7.675 ;
      RECT 272.520 1.325 272.760 3.085 ;
      RECT 276.360 5.185 276.600 12.325 ;
      RECT 278.760 1.325 279.000 4.765 ;
      RECT 282.600 5.185 282.840 12.325 ;
      RECT 288.840 2.795 289.080 5.405 ;
      POLYGON 289.375 7.170 288.120 7.170 288.120 8.965 287.880 8.965 287.880 7.170 287.525 7.170 287.525 5.615 289.375 5.615 ;
      RECT 289.800 4.475 290.040 7.675 ;
      RECT 293.640 2.795 293.880 5.405 ;
      POLYGON 294.275 7.170 292.920 7.170 292.920 8.965 292.680 8.965 292.680 7.170 292.425 7.170 292.425 5.615 294.275 5.615 ;
      RECT 294.600 4.475 294.840 7.675 ;
      RECT 298.440 4.475 298.680 5.405 ;
      POLYGON 299.175 7.170 297.720 7.170 297.720 8.965 297.480 8.965 297.480 7.170 297.325 7.170 297.325 5.615 299.175 5.615 ;
      RECT 299.880 2.795 300.120 7.675 ;
      RECT 303.720 4.475 303.960 5.405 ;
      POLYGON 304.075 7.170 302.520 7.170 302.520 8.965 302.280 8.965 302.280 7.170 302.225 7.170 302.225 5.615 304.075 5.615 ;
      RECT 304.680 2.795 304.920 7.675 ;
      RECT 309.000 9.515 309.240 11.475 ;
      POLYGON 318.840 5.615 320.370 5.615 320.370 7.170 318.520 7.170 318.520 5.615 318.600 5.615 318.600 4.475 318.840 4.475 ;
      RECT 320.040 7.385 320.280 9.805 ;
      POLYGON 324.120 5.615 325.270 5.615 325.270 7.170 323.420 7.170 323.420 5.615 323.880 5.615 323.880 4.055 324.120 4.055 ;
      RECT 324.840 7.385 325.080 8.965 ;
      RECT 325.800 5.115 326.040 9.805 ;
      POLYGON 328.920 5.615 330.170 5.615 330.170 7.170 328.320 7.170 328.320 5.615 328.680 5.615 328.680 4.055 328.920 4.055 ;
      RECT 329.640 7.385 329.880 8.965 ;
      RECT 330.600 5.115 330.840 9.805 ;
      POLYGON 333.720 5.615 335.070 5.615 335.070 7.170 333.220 7.170 333.220 5.615 333.480 5.615 333.480 4.055 333.720 4.055 ;
      RECT 334.440 7.385 334.680 8.965 ;
      RECT 335.400 5.115 335.640 9.805 ;
      POLYGON 338.520 5.615 339.970 5.615 339.970 7.170 338.120 7.170 338.120 5.615 338.280 5.615 338.280 4.055 338.520 4.055 ;
      RECT 339.240 7.385 339.480 8.965 ;
      RECT 340.680 5.115 340.920 9.805 ;
      POLYGON 343.320 5.615 344.870 5.615 344.870 7.170 343.020 7.170 343.020 5.615 343.080 5.615 343.080 3.635 343.320 3.635 ;
      RECT 344.520 7.385 344.760 8.545 ;
      RECT 345.480 5.115 345.720 10.645 ;
      POLYGON 348.600 5.615 349.770 5.615 349.770 7.170 347.920 7.170 347.920 5.615 348.360 5.615 348.360 3.635 348.600 3.635 ;
      RECT 349.320 7.385 349.560 8.545 ;
      RECT 350.280 5.115 350.520 10.645 ;
      POLYGON 353.400 5.615 354.670 5.615 354.670 7.170 352.820 7.170 352.820 5.615 353.160 5.615 353.160 3.635 353.400 3.635 ;
      RECT 354.120 7.385 354.360 8.545 ;
      RECT 355.080 5.115 355.320 10.645 ;
      POLYGON 358.200 5.615 359.570 5.615 359.570 7.170 357.720 7.170 357.720 5.615 357.960 5.615 357.960 3.635 358.200 3.635 ;
      RECT 358.920 7.385 359.160 8.545 ;
      RECT 359.880 5.115 360.120 10.645 ;
      POLYGON 363.000 5.615 364.470 5.615 364.470 7.170 362.620 7.170 362.620 5.615 362.760 5.615 362.760 2.375 363.000 2.375 ;
      RECT 364.200 7.385 364.440 10.645 ;
      RECT 369.000 10.355 369.240 11.475 ;
      RECT 376.200 1.325 376.440 4.765 ;
      RECT 377.160 2.915 377.400 4.765 ;
      RECT 379.560 1.325 379.800 4.345 ;
      RECT 380.520 2.915 380.760 4.765 ;
      RECT 382.920 1.325 383.160 4.345 ;
      RECT 383.880 2.915 384.120 4.765 ;
      RECT 386.280 1.325 386.520 4.345 ;
      RECT 387.240 2.915 387.480 4.765 ;
      RECT 389.640 1.325 389.880 4.345 ;
      RECT 390.600 2.915 390.840 4.765 ;
      RECT 393.000 1.325 393.240 3.925 ;
      RECT 393.960 2.915 394.200 4.765 ;
      RECT 396.360 1.325 396.600 3.925 ;
      RECT 397.320 2.915 397.560 4.765 ;
      RECT 399.720 1.325 399.960 3.925 ;
      RECT 400.680 2.915 400.920 4.765 ;
      RECT 403.080 1.325 403.320 3.925 ;
      RECT 404.040 2.915 404.280 4.765 ;
      RECT 406.440 1.325 406.680 2.665 ;
      RECT 407.400 2.915 407.640 4.765 ;
      RECT 409.800 1.325 410.040 4.765 ;
      RECT 412.680 5.205 412.920 11.485 ;
      RECT 418.920 1.535 419.160 5.405 ;
      RECT 418.920 7.385 419.160 11.485 ;
      POLYGON 419.435 7.170 418.200 7.170 418.200 11.065 417.960 11.065 417.960 7.170 417.585 7.170 417.585 5.615 419.435 5.615 ;
      RECT 423.720 1.535 423.960 5.405 ;
      RECT 423.720 7.385 423.960 11.485 ;
      POLYGON 424.335 7.170 423.000 7.170 423.000 10.645 422.760 10.645 422.760 7.170 422.485 7.170 422.485 5.615 424.335 5.615 ;
      RECT 428.520 1.535 428.760 5.405 ;
      RECT 428.520 7.385 428.760 11.485 ;
      POLYGON 429.235 7.170 427.800 7.170 427.800 10.225 427.560 10.225 427.560 7.170 427.385 7.170 427.385 5.615 429.235 5.615 ;
      RECT 433.800 1.535 434.040 5.405 ;
      RECT 433.800 7.385 434.040 11.485 ;
      POLYGON 434.135 7.170 432.600 7.170 432.600 9.805 432.360 9.805 432.360 7.170 432.285 7.170 432.285 5.615 434.135 5.615 ;
      RECT 438.600 1.535 438.840 5.405 ;
      RECT 438.600 7.385 438.840 11.485 ;
      POLYGON 439.035 7.170 437.880 7.170 437.880 9.385 437.640 9.385 437.640 7.170 437.185 7.170 437.185 5.615 439.035 5.615 ;
      RECT 444.360 6.765 444.600 11.065 ;
      RECT 447.720 6.765 447.960 10.645 ;
      RECT 451.080 6.765 451.320 10.225 ;
      RECT 454.440 6.765 454.680 9.805 ;
      RECT 457.800 6.765 458.040 9.385 ;
  END
END fc_div2_1

END LIBRARY
