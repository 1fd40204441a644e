VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_div2_1 0 0 ;
  SIZE 467.040 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 467.040 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 467.040 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias from fc_bias_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 467.040 1.930 ;
    END
  END VB
  PIN CK
    # clock, C-level, Q toggles on its rising edge
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 229.320 11.145 229.560 11.745 ;
    END
  END CK
  PIN CK_N
    # clock complement, C-level
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 239.400 11.145 239.640 11.745 ;
    END
  END CK_N
  PIN Q
    # output at half the clock frequency, C-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 262.440 1.745 262.680 4.765 ;
    END
  END Q
  PIN Q_N
    # output complement, C-level
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 262.920 1.745 263.160 3.085 ;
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
      RECT 86.150 0.840 87.610 1.620 ;
      RECT 86.150 11.180 90.490 11.480 ;
      RECT 89.030 1.320 93.370 1.620 ;
      RECT 91.910 11.180 93.370 11.480 ;
      RECT 52.655 4.095 98.065 4.305 ;
      RECT 98.190 5.615 98.890 7.170 ;
      POLYGON 99.515 5.380 99.410 5.380 99.410 7.410 99.465 7.410 99.465 7.650 97.615 7.650 97.615 7.410 99.110 7.410 99.110 5.380 97.565 5.380 97.565 5.140 99.515 5.140 ;
      RECT 103.090 5.615 103.790 7.170 ;
      RECT 102.515 7.410 104.365 7.650 ;
      RECT 102.465 5.140 105.265 5.380 ;
      RECT 107.990 5.615 108.690 7.170 ;
      RECT 107.415 7.410 109.265 7.650 ;
      RECT 107.365 5.140 110.065 5.380 ;
      RECT 112.890 5.615 113.590 7.170 ;
      RECT 112.315 7.410 114.165 7.650 ;
      RECT 112.265 5.140 114.865 5.380 ;
      RECT 56.015 3.675 117.745 3.885 ;
      RECT 117.790 5.615 118.490 7.170 ;
      RECT 117.215 7.410 119.065 7.650 ;
      RECT 117.165 5.140 119.665 5.380 ;
      RECT 122.690 5.615 123.390 7.170 ;
      RECT 122.115 7.410 123.965 7.650 ;
      RECT 122.065 5.140 124.945 5.380 ;
      RECT 127.590 5.615 128.290 7.170 ;
      RECT 127.015 7.410 128.865 7.650 ;
      RECT 126.965 5.140 129.745 5.380 ;
      RECT 132.490 5.615 133.190 7.170 ;
      RECT 131.915 7.410 133.765 7.650 ;
      RECT 131.865 5.140 134.545 5.380 ;
      RECT 69.455 2.415 137.425 2.625 ;
      RECT 137.390 5.615 138.090 7.170 ;
      RECT 136.815 7.410 138.665 7.650 ;
      RECT 136.765 5.140 139.345 5.380 ;
      RECT 82.895 1.995 142.225 2.205 ;
      RECT 142.290 5.615 142.990 7.170 ;
      POLYGON 143.615 5.380 143.510 5.380 143.510 7.410 143.565 7.410 143.565 7.650 141.715 7.650 141.715 7.410 143.210 7.410 143.210 5.380 141.665 5.380 141.665 5.140 143.615 5.140 ;
      RECT 148.070 0.840 149.530 1.620 ;
      RECT 148.070 11.180 152.410 11.480 ;
      RECT 150.950 1.320 155.290 1.620 ;
      RECT 153.830 11.180 155.290 11.480 ;
      RECT 160.110 5.615 160.810 7.170 ;
      RECT 159.485 5.140 161.435 5.380 ;
      RECT 159.535 7.410 161.905 7.650 ;
      RECT 165.010 5.615 165.710 7.170 ;
      RECT 164.385 5.140 166.335 5.380 ;
      RECT 164.435 7.410 167.185 7.650 ;
      RECT 169.910 5.615 170.610 7.170 ;
      RECT 169.285 5.140 171.235 5.380 ;
      RECT 169.335 7.410 171.985 7.650 ;
      RECT 123.215 8.715 174.865 8.925 ;
      RECT 174.810 5.615 175.510 7.170 ;
      RECT 174.185 5.140 176.135 5.380 ;
      RECT 174.235 7.410 176.785 7.650 ;
      RECT 180.400 1.320 185.360 1.620 ;
      RECT 180.400 5.345 185.360 5.645 ;
      RECT 186.640 1.320 191.600 1.620 ;
      RECT 186.640 5.345 191.600 5.645 ;
      RECT 196.420 5.615 197.120 7.170 ;
      RECT 195.795 5.140 197.745 5.380 ;
      RECT 195.845 7.410 198.385 7.650 ;
      RECT 201.320 5.615 202.020 7.170 ;
      RECT 200.695 5.140 202.645 5.380 ;
      RECT 200.745 7.410 203.185 7.650 ;
      RECT 206.220 5.615 206.920 7.170 ;
      RECT 205.595 5.140 207.545 5.380 ;
      RECT 205.645 7.410 208.465 7.650 ;
      RECT 211.120 5.615 211.820 7.170 ;
      RECT 210.495 5.140 212.445 5.380 ;
      RECT 210.545 7.410 213.265 7.650 ;
      RECT 216.020 5.615 216.720 7.170 ;
      RECT 215.395 5.140 217.345 5.380 ;
      RECT 215.445 7.410 218.065 7.650 ;
      RECT 104.015 8.295 220.945 8.505 ;
      RECT 220.920 5.615 221.620 7.170 ;
      RECT 220.295 5.140 222.245 5.380 ;
      RECT 220.345 7.410 222.865 7.650 ;
      RECT 124.655 10.395 225.745 10.605 ;
      RECT 225.820 5.615 226.520 7.170 ;
      RECT 225.245 7.410 227.095 7.650 ;
      RECT 225.195 5.140 227.665 5.380 ;
      RECT 230.720 5.615 231.420 7.170 ;
      RECT 230.145 7.410 231.995 7.650 ;
      RECT 230.095 5.140 232.945 5.380 ;
      RECT 227.375 11.235 232.945 11.445 ;
      RECT 92.495 9.555 235.345 9.765 ;
      RECT 235.620 5.615 236.320 7.170 ;
      RECT 235.045 7.410 236.895 7.650 ;
      RECT 234.995 5.140 237.745 5.380 ;
      RECT 240.520 5.615 241.220 7.170 ;
      RECT 239.945 7.410 241.795 7.650 ;
      RECT 239.895 5.140 242.545 5.380 ;
      RECT 237.455 11.235 242.545 11.445 ;
      RECT 245.420 5.615 246.120 7.170 ;
      RECT 244.795 5.140 246.745 5.380 ;
      RECT 244.845 7.410 247.345 7.650 ;
      RECT 250.320 5.615 251.020 7.170 ;
      RECT 249.695 5.140 251.645 5.380 ;
      RECT 249.745 7.410 252.145 7.650 ;
      RECT 255.220 5.615 255.920 7.170 ;
      RECT 161.615 3.675 256.465 3.885 ;
      RECT 254.595 5.140 256.545 5.380 ;
      RECT 254.645 7.410 257.425 7.650 ;
      RECT 260.120 5.615 260.820 7.170 ;
      RECT 259.495 5.140 261.445 5.380 ;
      RECT 259.545 7.410 262.225 7.650 ;
      RECT 265.020 5.615 265.720 7.170 ;
      RECT 264.395 5.140 266.345 5.380 ;
      RECT 264.445 7.410 267.025 7.650 ;
      RECT 269.920 5.615 270.620 7.170 ;
      RECT 160.655 1.995 270.865 2.205 ;
      RECT 269.295 5.140 271.245 5.380 ;
      RECT 269.345 7.410 271.825 7.650 ;
      RECT 275.440 1.320 280.400 1.620 ;
      RECT 275.440 5.345 280.400 5.645 ;
      RECT 281.680 1.320 286.640 1.620 ;
      RECT 281.680 5.345 286.640 5.645 ;
      RECT 291.460 5.615 292.160 7.170 ;
      RECT 290.835 5.140 292.785 5.380 ;
      RECT 290.885 7.410 293.425 7.650 ;
      RECT 296.360 5.615 297.060 7.170 ;
      RECT 295.735 5.140 297.685 5.380 ;
      RECT 295.785 7.410 298.225 7.650 ;
      RECT 301.260 5.615 301.960 7.170 ;
      RECT 300.635 5.140 302.585 5.380 ;
      RECT 300.685 7.410 303.505 7.650 ;
      RECT 306.160 5.615 306.860 7.170 ;
      RECT 212.015 4.515 307.345 4.725 ;
      RECT 305.535 5.140 307.485 5.380 ;
      RECT 197.135 2.835 308.305 3.045 ;
      RECT 305.585 7.410 308.305 7.650 ;
      RECT 311.750 11.180 313.210 11.480 ;
      RECT 311.750 1.320 316.090 1.620 ;
      RECT 317.510 0.840 318.970 1.620 ;
      RECT 314.630 11.180 318.970 11.480 ;
      RECT 323.790 5.615 324.490 7.170 ;
      POLYGON 325.115 5.380 325.010 5.380 325.010 7.410 325.065 7.410 325.065 7.650 323.215 7.650 323.215 7.410 324.710 7.410 324.710 5.380 323.165 5.380 323.165 5.140 325.115 5.140 ;
      RECT 328.690 5.615 329.390 7.170 ;
      RECT 328.115 7.410 329.965 7.650 ;
      RECT 328.065 5.140 330.865 5.380 ;
      RECT 333.590 5.615 334.290 7.170 ;
      RECT 333.015 7.410 334.865 7.650 ;
      RECT 332.965 5.140 335.665 5.380 ;
      RECT 338.490 5.615 339.190 7.170 ;
      RECT 337.915 7.410 339.765 7.650 ;
      RECT 337.865 5.140 340.465 5.380 ;
      RECT 343.390 5.615 344.090 7.170 ;
      RECT 291.215 8.715 344.305 8.925 ;
      RECT 342.815 7.410 344.665 7.650 ;
      RECT 342.765 5.140 345.265 5.380 ;
      RECT 240.335 9.555 345.265 9.765 ;
      RECT 348.290 5.615 348.990 7.170 ;
      RECT 347.715 7.410 349.565 7.650 ;
      RECT 347.665 5.140 350.545 5.380 ;
      RECT 353.190 5.615 353.890 7.170 ;
      RECT 352.615 7.410 354.465 7.650 ;
      RECT 352.565 5.140 355.345 5.380 ;
      RECT 358.090 5.615 358.790 7.170 ;
      RECT 357.515 7.410 359.365 7.650 ;
      RECT 357.465 5.140 360.145 5.380 ;
      RECT 362.990 5.615 363.690 7.170 ;
      RECT 245.135 8.295 363.985 8.505 ;
      RECT 362.415 7.410 364.265 7.650 ;
      RECT 362.365 5.140 364.945 5.380 ;
      RECT 367.890 5.615 368.590 7.170 ;
      POLYGON 369.215 5.380 369.110 5.380 369.110 7.410 369.165 7.410 369.165 7.650 367.315 7.650 367.315 7.410 368.810 7.410 368.810 5.380 367.265 5.380 367.265 5.140 369.215 5.140 ;
      RECT 230.255 10.395 374.545 10.605 ;
      RECT 373.670 11.180 375.130 11.480 ;
      RECT 373.670 1.320 378.010 1.620 ;
      RECT 379.430 0.840 380.890 1.620 ;
      RECT 376.550 11.180 380.890 11.480 ;
      RECT 323.375 4.515 383.185 4.725 ;
      RECT 382.540 1.320 384.500 1.620 ;
      RECT 382.540 2.910 384.500 3.210 ;
      RECT 385.900 1.320 387.860 1.620 ;
      RECT 385.900 2.910 387.860 3.210 ;
      RECT 389.260 1.320 391.220 1.620 ;
      RECT 389.260 2.910 391.220 3.210 ;
      RECT 392.620 1.320 394.580 1.620 ;
      RECT 392.620 2.910 394.580 3.210 ;
      RECT 328.175 4.095 396.625 4.305 ;
      RECT 395.980 1.320 397.940 1.620 ;
      RECT 395.980 2.910 397.940 3.210 ;
      RECT 399.340 1.320 401.300 1.620 ;
      RECT 399.340 2.910 401.300 3.210 ;
      RECT 402.700 1.320 404.660 1.620 ;
      RECT 402.700 2.910 404.660 3.210 ;
      RECT 406.060 1.320 408.020 1.620 ;
      RECT 406.060 2.910 408.020 3.210 ;
      RECT 347.855 3.675 410.065 3.885 ;
      RECT 409.420 1.320 411.380 1.620 ;
      RECT 409.420 2.910 411.380 3.210 ;
      RECT 367.535 2.415 413.425 2.625 ;
      RECT 412.780 1.320 414.740 1.620 ;
      RECT 412.780 2.910 414.740 3.210 ;
      RECT 383.855 4.515 416.785 4.725 ;
      RECT 416.100 1.320 420.060 1.620 ;
      RECT 416.100 5.200 420.060 5.500 ;
      RECT 424.880 5.615 425.580 7.170 ;
      RECT 424.305 7.410 426.155 7.650 ;
      RECT 424.255 5.140 426.205 5.380 ;
      RECT 429.780 5.615 430.480 7.170 ;
      RECT 429.205 7.410 431.055 7.650 ;
      RECT 429.155 5.140 431.105 5.380 ;
      RECT 434.680 5.615 435.380 7.170 ;
      RECT 434.105 7.410 435.955 7.650 ;
      RECT 434.055 5.140 436.005 5.380 ;
      RECT 439.580 5.615 440.280 7.170 ;
      RECT 439.005 7.410 440.855 7.650 ;
      RECT 438.955 5.140 440.905 5.380 ;
      RECT 444.480 5.615 445.180 7.170 ;
      RECT 419.375 11.235 445.585 11.445 ;
      RECT 443.905 7.410 445.755 7.650 ;
      RECT 443.855 5.140 445.805 5.380 ;
      RECT 424.655 10.815 451.345 11.025 ;
      RECT 450.220 0.840 452.180 1.620 ;
      RECT 450.220 6.760 452.180 7.060 ;
      RECT 429.455 10.395 454.705 10.605 ;
      RECT 453.580 0.840 455.540 1.620 ;
      RECT 453.580 6.760 455.540 7.060 ;
      RECT 434.255 9.975 458.065 10.185 ;
      RECT 456.940 0.840 458.900 1.620 ;
      RECT 456.940 6.760 458.900 7.060 ;
      RECT 439.055 9.555 461.425 9.765 ;
      RECT 460.300 0.840 462.260 1.620 ;
      RECT 460.300 6.760 462.260 7.060 ;
      RECT 444.335 9.135 464.785 9.345 ;
      RECT 463.660 0.840 465.620 1.620 ;
      RECT 463.660 6.760 465.620 7.060 ;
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
      RECT 92.520 9.515 92.760 11.475 ;
      POLYGON 98.040 5.615 99.465 5.615 99.465 7.170 97.615 7.170 97.615 5.615 97.800 5.615 97.800 4.055 98.040 4.055 ;
      RECT 98.760 7.385 99.000 9.805 ;
      POLYGON 102.840 5.615 104.365 5.615 104.365 7.170 102.515 7.170 102.515 5.615 102.600 5.615 102.600 3.635 102.840 3.635 ;
      RECT 104.040 7.385 104.280 8.545 ;
      RECT 105.000 5.115 105.240 9.805 ;
      POLYGON 108.120 5.615 109.265 5.615 109.265 7.170 107.415 7.170 107.415 5.615 107.880 5.615 107.880 3.635 108.120 3.635 ;
      RECT 108.840 7.385 109.080 8.545 ;
      RECT 109.800 5.115 110.040 9.805 ;
      POLYGON 112.920 5.615 114.165 5.615 114.165 7.170 112.315 7.170 112.315 5.615 112.680 5.615 112.680 3.635 112.920 3.635 ;
      RECT 113.640 7.385 113.880 8.545 ;
      RECT 114.600 5.115 114.840 9.805 ;
      POLYGON 117.720 5.615 119.065 5.615 119.065 7.170 117.215 7.170 117.215 5.615 117.480 5.615 117.480 3.635 117.720 3.635 ;
      RECT 118.440 7.385 118.680 8.545 ;
      RECT 119.400 5.115 119.640 9.805 ;
      POLYGON 122.520 5.615 123.965 5.615 123.965 7.170 122.115 7.170 122.115 5.615 122.280 5.615 122.280 2.375 122.520 2.375 ;
      RECT 123.240 7.385 123.480 8.965 ;
      RECT 124.680 5.115 124.920 10.645 ;
      POLYGON 127.320 5.615 128.865 5.615 128.865 7.170 127.015 7.170 127.015 5.615 127.080 5.615 127.080 2.375 127.320 2.375 ;
      RECT 128.520 7.385 128.760 8.965 ;
      RECT 129.480 5.115 129.720 10.645 ;
      POLYGON 132.600 5.615 133.765 5.615 133.765 7.170 131.915 7.170 131.915 5.615 132.360 5.615 132.360 2.375 132.600 2.375 ;
      RECT 133.320 7.385 133.560 8.965 ;
      RECT 134.280 5.115 134.520 10.645 ;
      POLYGON 137.400 5.615 138.665 5.615 138.665 7.170 136.815 7.170 136.815 5.615 137.160 5.615 137.160 2.375 137.400 2.375 ;
      RECT 138.120 7.385 138.360 8.965 ;
      RECT 139.080 5.115 139.320 10.645 ;
      POLYGON 142.200 5.615 143.565 5.615 143.565 7.170 141.715 7.170 141.715 5.615 141.960 5.615 141.960 1.955 142.200 1.955 ;
      RECT 142.920 7.385 143.160 10.645 ;
      RECT 154.440 10.355 154.680 11.475 ;
      RECT 160.680 1.955 160.920 5.405 ;
      POLYGON 161.385 7.170 159.960 7.170 159.960 8.965 159.720 8.965 159.720 7.170 159.535 7.170 159.535 5.615 161.385 5.615 ;
      RECT 161.640 3.635 161.880 7.675 ;
      RECT 165.960 1.955 166.200 5.405 ;
      POLYGON 166.285 7.170 164.760 7.170 164.760 8.965 164.520 8.965 164.520 7.170 164.435 7.170 164.435 5.615 166.285 5.615 ;
      RECT 166.920 3.635 167.160 7.675 ;
      RECT 170.760 3.635 171.000 5.405 ;
      POLYGON 171.185 7.170 170.040 7.170 170.040 8.965 169.800 8.965 169.800 7.170 169.335 7.170 169.335 5.615 171.185 5.615 ;
      RECT 171.720 1.955 171.960 7.675 ;
      RECT 175.560 3.635 175.800 5.405 ;
      POLYGON 176.085 7.170 174.840 7.170 174.840 8.965 174.600 8.965 174.600 7.170 174.235 7.170 174.235 5.615 176.085 5.615 ;
      RECT 176.520 1.955 176.760 7.675 ;
      RECT 180.840 1.325 181.080 2.245 ;
      RECT 184.680 5.350 184.920 12.325 ;
      RECT 187.080 1.325 187.320 3.925 ;
      RECT 190.920 5.350 191.160 12.325 ;
      RECT 197.160 2.795 197.400 5.405 ;
      POLYGON 197.695 7.170 196.440 7.170 196.440 8.545 196.200 8.545 196.200 7.170 195.845 7.170 195.845 5.615 197.695 5.615 ;
      RECT 198.120 3.635 198.360 7.675 ;
      RECT 201.960 2.795 202.200 5.405 ;
      POLYGON 202.595 7.170 201.240 7.170 201.240 8.545 201.000 8.545 201.000 7.170 200.745 7.170 200.745 5.615 202.595 5.615 ;
      RECT 202.920 3.635 203.160 7.675 ;
      RECT 206.760 2.795 207.000 5.405 ;
      POLYGON 207.495 7.170 206.040 7.170 206.040 8.545 205.800 8.545 205.800 7.170 205.645 7.170 205.645 5.615 207.495 5.615 ;
      RECT 208.200 3.635 208.440 7.675 ;
      RECT 212.040 4.475 212.280 5.405 ;
      POLYGON 212.395 7.170 210.840 7.170 210.840 8.545 210.600 8.545 210.600 7.170 210.545 7.170 210.545 5.615 212.395 5.615 ;
      RECT 213.000 1.955 213.240 7.675 ;
      RECT 216.840 4.475 217.080 5.405 ;
      POLYGON 217.295 7.170 216.120 7.170 216.120 8.545 215.880 8.545 215.880 7.170 215.445 7.170 215.445 5.615 217.295 5.615 ;
      RECT 217.800 1.955 218.040 7.675 ;
      RECT 221.640 4.475 221.880 5.405 ;
      POLYGON 222.195 7.170 220.920 7.170 220.920 8.545 220.680 8.545 220.680 7.170 220.345 7.170 220.345 5.615 222.195 5.615 ;
      RECT 222.600 1.955 222.840 7.675 ;
      RECT 226.440 7.385 226.680 12.325 ;
      POLYGON 227.095 7.170 225.720 7.170 225.720 10.645 225.480 10.645 225.480 7.170 225.245 7.170 225.245 5.615 227.095 5.615 ;
      RECT 227.400 5.115 227.640 11.485 ;
      RECT 231.720 7.385 231.960 12.325 ;
      POLYGON 231.995 7.170 230.520 7.170 230.520 10.645 230.280 10.645 230.280 7.170 230.145 7.170 230.145 5.615 231.995 5.615 ;
      RECT 232.680 5.115 232.920 11.485 ;
      RECT 236.520 7.385 236.760 12.325 ;
      POLYGON 236.895 7.170 235.320 7.170 235.320 9.805 235.080 9.805 235.080 7.170 235.045 7.170 235.045 5.615 236.895 5.615 ;
      RECT 237.480 5.115 237.720 11.485 ;
      RECT 241.320 7.385 241.560 12.325 ;
      POLYGON 241.795 7.170 240.600 7.170 240.600 9.805 240.360 9.805 240.360 7.170 239.945 7.170 239.945 5.615 241.795 5.615 ;
      RECT 242.280 5.115 242.520 11.485 ;
      RECT 246.120 3.635 246.360 5.405 ;
      POLYGON 246.695 7.170 245.400 7.170 245.400 8.545 245.160 8.545 245.160 7.170 244.845 7.170 244.845 5.615 246.695 5.615 ;
      RECT 247.080 4.475 247.320 7.675 ;
      RECT 250.920 3.635 251.160 5.405 ;
      POLYGON 251.595 7.170 250.200 7.170 250.200 8.545 249.960 8.545 249.960 7.170 249.745 7.170 249.745 5.615 251.595 5.615 ;
      RECT 251.880 4.475 252.120 7.675 ;
      RECT 256.200 3.635 256.440 5.405 ;
      POLYGON 256.495 7.170 255.000 7.170 255.000 8.545 254.760 8.545 254.760 7.170 254.645 7.170 254.645 5.615 256.495 5.615 ;
      RECT 257.160 4.475 257.400 7.675 ;
      RECT 261.000 1.955 261.240 5.405 ;
      POLYGON 261.395 7.170 260.280 7.170 260.280 8.545 260.040 8.545 260.040 7.170 259.545 7.170 259.545 5.615 261.395 5.615 ;
      RECT 261.960 2.795 262.200 7.675 ;
      RECT 265.800 1.955 266.040 5.405 ;
      POLYGON 266.295 7.170 265.080 7.170 265.080 8.545 264.840 8.545 264.840 7.170 264.445 7.170 264.445 5.615 266.295 5.615 ;
      RECT 266.760 2.795 267.000 7.675 ;
      RECT 270.600 1.955 270.840 5.405 ;
      POLYGON 271.195 7.170 269.880 7.170 269.880 8.545 269.640 8.545 269.640 7.170 269.345 7.170 269.345 5.615 271.195 5.615 ;
      RECT 271.560 2.795 271.800 7.675 ;
      RECT 275.880 1.325 276.120 3.085 ;
      RECT 279.720 5.350 279.960 12.325 ;
      RECT 282.120 1.325 282.360 4.765 ;
      RECT 285.960 5.350 286.200 12.325 ;
      RECT 292.200 2.795 292.440 5.405 ;
      POLYGON 292.735 7.170 291.480 7.170 291.480 8.965 291.240 8.965 291.240 7.170 290.885 7.170 290.885 5.615 292.735 5.615 ;
      RECT 293.160 4.475 293.400 7.675 ;
      RECT 297.000 2.795 297.240 5.405 ;
      POLYGON 297.635 7.170 296.280 7.170 296.280 8.965 296.040 8.965 296.040 7.170 295.785 7.170 295.785 5.615 297.635 5.615 ;
      RECT 297.960 4.475 298.200 7.675 ;
      RECT 301.800 4.475 302.040 5.405 ;
      POLYGON 302.535 7.170 301.080 7.170 301.080 8.965 300.840 8.965 300.840 7.170 300.685 7.170 300.685 5.615 302.535 5.615 ;
      RECT 303.240 2.795 303.480 7.675 ;
      RECT 307.080 4.475 307.320 5.405 ;
      POLYGON 307.435 7.170 305.880 7.170 305.880 8.965 305.640 8.965 305.640 7.170 305.585 7.170 305.585 5.615 307.435 5.615 ;
      RECT 308.040 2.795 308.280 7.675 ;
      RECT 312.360 9.515 312.600 11.475 ;
      POLYGON 323.640 5.615 325.065 5.615 325.065 7.170 323.215 7.170 323.215 5.615 323.400 5.615 323.400 4.475 323.640 4.475 ;
      RECT 324.360 7.385 324.600 9.805 ;
      POLYGON 328.440 5.615 329.965 5.615 329.965 7.170 328.115 7.170 328.115 5.615 328.200 5.615 328.200 4.055 328.440 4.055 ;
      RECT 329.640 7.385 329.880 8.965 ;
      RECT 330.600 5.115 330.840 9.805 ;
      POLYGON 333.720 5.615 334.865 5.615 334.865 7.170 333.015 7.170 333.015 5.615 333.480 5.615 333.480 4.055 333.720 4.055 ;
      RECT 334.440 7.385 334.680 8.965 ;
      RECT 335.400 5.115 335.640 9.805 ;
      POLYGON 338.520 5.615 339.765 5.615 339.765 7.170 337.915 7.170 337.915 5.615 338.280 5.615 338.280 4.055 338.520 4.055 ;
      RECT 339.240 7.385 339.480 8.965 ;
      RECT 340.200 5.115 340.440 9.805 ;
      POLYGON 343.320 5.615 344.665 5.615 344.665 7.170 342.815 7.170 342.815 5.615 343.080 5.615 343.080 4.055 343.320 4.055 ;
      RECT 344.040 7.385 344.280 8.965 ;
      RECT 345.000 5.115 345.240 9.805 ;
      POLYGON 348.120 5.615 349.565 5.615 349.565 7.170 347.715 7.170 347.715 5.615 347.880 5.615 347.880 3.635 348.120 3.635 ;
      RECT 348.840 7.385 349.080 8.545 ;
      RECT 350.280 5.115 350.520 10.645 ;
      POLYGON 352.920 5.615 354.465 5.615 354.465 7.170 352.615 7.170 352.615 5.615 352.680 5.615 352.680 3.635 352.920 3.635 ;
      RECT 354.120 7.385 354.360 8.545 ;
      RECT 355.080 5.115 355.320 10.645 ;
      POLYGON 358.200 5.615 359.365 5.615 359.365 7.170 357.515 7.170 357.515 5.615 357.960 5.615 357.960 3.635 358.200 3.635 ;
      RECT 358.920 7.385 359.160 8.545 ;
      RECT 359.880 5.115 360.120 10.645 ;
      POLYGON 363.000 5.615 364.265 5.615 364.265 7.170 362.415 7.170 362.415 5.615 362.760 5.615 362.760 3.635 363.000 3.635 ;
      RECT 363.720 7.385 363.960 8.545 ;
      RECT 364.680 5.115 364.920 10.645 ;
      POLYGON 367.800 5.615 369.165 5.615 369.165 7.170 367.315 7.170 367.315 5.615 367.560 5.615 367.560 2.375 367.800 2.375 ;
      RECT 368.520 7.385 368.760 10.645 ;
      RECT 374.280 10.355 374.520 11.475 ;
      RECT 382.920 1.325 383.160 4.765 ;
      RECT 383.880 2.915 384.120 4.765 ;
      RECT 386.280 1.325 386.520 4.345 ;
      RECT 387.240 2.915 387.480 4.765 ;
      RECT 389.640 1.325 389.880 4.345 ;
      RECT 390.600 2.915 390.840 4.765 ;
      RECT 393.000 1.325 393.240 4.345 ;
      RECT 393.960 2.915 394.200 4.765 ;
      RECT 396.360 1.325 396.600 4.345 ;
      RECT 397.320 2.915 397.560 4.765 ;
      RECT 399.720 1.325 399.960 3.925 ;
      RECT 400.680 2.915 400.920 4.765 ;
      RECT 403.080 1.325 403.320 3.925 ;
      RECT 404.040 2.915 404.280 4.765 ;
      RECT 406.440 1.325 406.680 3.925 ;
      RECT 407.400 2.915 407.640 4.765 ;
      RECT 409.800 1.325 410.040 3.925 ;
      RECT 410.760 2.915 411.000 4.765 ;
      RECT 413.160 1.325 413.400 2.665 ;
      RECT 414.120 2.915 414.360 4.765 ;
      RECT 416.520 1.325 416.760 4.765 ;
      RECT 419.400 5.205 419.640 11.485 ;
      RECT 425.640 1.535 425.880 5.405 ;
      RECT 425.640 7.385 425.880 11.485 ;
      POLYGON 426.155 7.170 424.920 7.170 424.920 11.065 424.680 11.065 424.680 7.170 424.305 7.170 424.305 5.615 426.155 5.615 ;
      RECT 430.440 1.535 430.680 5.405 ;
      RECT 430.440 7.385 430.680 11.485 ;
      POLYGON 431.055 7.170 429.720 7.170 429.720 10.645 429.480 10.645 429.480 7.170 429.205 7.170 429.205 5.615 431.055 5.615 ;
      RECT 435.240 1.535 435.480 5.405 ;
      RECT 435.240 7.385 435.480 11.485 ;
      POLYGON 435.955 7.170 434.520 7.170 434.520 10.225 434.280 10.225 434.280 7.170 434.105 7.170 434.105 5.615 435.955 5.615 ;
      RECT 440.520 1.535 440.760 5.405 ;
      RECT 440.520 7.385 440.760 11.485 ;
      POLYGON 440.855 7.170 439.320 7.170 439.320 9.805 439.080 9.805 439.080 7.170 439.005 7.170 439.005 5.615 440.855 5.615 ;
      RECT 445.320 1.535 445.560 5.405 ;
      RECT 445.320 7.385 445.560 11.485 ;
      POLYGON 445.755 7.170 444.600 7.170 444.600 9.385 444.360 9.385 444.360 7.170 443.905 7.170 443.905 5.615 445.755 5.615 ;
      RECT 451.080 6.765 451.320 11.065 ;
      RECT 454.440 6.765 454.680 10.645 ;
      RECT 457.800 6.765 458.040 10.225 ;
      RECT 461.160 6.765 461.400 9.805 ;
      RECT 464.520 6.765 464.760 9.385 ;
  END
END fc_div2_1

END LIBRARY
