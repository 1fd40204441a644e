VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fc_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fc_bias_1 0 0 ;
  SIZE 247.680 BY 12.600 ;
  SYMMETRY X Y ;
  SITE fc_site ;
  PIN VCC
    # positive supply
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.760 247.680 13.440 ;
    END
  END VCC
  PIN VEE
    # negative supply and substrate
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 247.680 0.840 ;
    END
  END VEE
  PIN VB
    # tail bias, V_BE plus V_RE above VEE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.430 247.680 1.930 ;
    END
  END VB
  OBS
    LAYER Metal1 ;
      RECT 1.440 1.320 2.400 1.620 ;
      RECT 3.840 0.840 4.800 1.620 ;
      RECT 1.440 5.580 4.800 5.880 ;
      RECT 6.330 0.840 7.105 1.620 ;
      RECT 6.330 6.880 7.105 7.180 ;
      RECT 8.800 1.320 11.360 1.620 ;
      RECT 8.800 8.060 15.200 8.360 ;
      RECT 12.640 1.320 19.040 1.620 ;
      RECT 16.480 8.060 22.880 8.360 ;
      RECT 20.320 1.320 26.720 1.620 ;
      RECT 28.000 0.840 30.560 1.620 ;
      RECT 24.160 8.060 30.560 8.360 ;
      RECT 32.250 1.320 34.950 1.620 ;
      RECT 32.250 11.180 39.270 11.480 ;
      RECT 36.570 1.320 43.590 1.620 ;
      RECT 40.890 11.180 47.910 11.480 ;
      RECT 45.210 1.320 52.230 1.620 ;
      RECT 53.850 1.320 56.550 1.620 ;
      RECT 49.530 11.180 56.550 11.480 ;
      RECT 58.225 1.320 58.890 1.620 ;
      RECT 60.150 1.320 60.815 1.620 ;
      RECT 58.225 11.180 60.815 11.480 ;
      RECT 62.380 1.320 64.340 1.620 ;
      RECT 62.380 2.620 64.340 2.920 ;
      RECT 33.455 4.095 66.865 4.305 ;
      RECT 65.925 1.320 67.515 1.620 ;
      RECT 65.925 11.180 67.515 11.760 ;
      RECT 72.335 5.615 73.035 7.170 ;
      RECT 71.710 5.140 73.660 5.380 ;
      RECT 71.760 7.410 74.545 7.650 ;
      RECT 77.235 5.615 77.935 7.170 ;
      RECT 76.610 5.140 78.560 5.380 ;
      RECT 76.660 7.410 79.345 7.650 ;
      RECT 82.135 5.615 82.835 7.170 ;
      POLYGON 83.460 5.380 83.355 5.380 83.355 7.410 83.410 7.410 83.410 7.650 81.560 7.650 81.560 7.410 83.055 7.410 83.055 5.380 81.510 5.380 81.510 5.140 83.460 5.140 ;
      RECT 87.035 5.615 87.735 7.170 ;
      RECT 86.410 5.140 88.360 5.380 ;
      RECT 86.460 7.410 88.945 7.650 ;
      RECT 91.935 5.615 92.635 7.170 ;
      RECT 91.310 5.140 93.260 5.380 ;
      RECT 91.360 7.410 93.745 7.650 ;
      RECT 96.835 5.615 97.535 7.170 ;
      RECT 96.210 5.140 98.160 5.380 ;
      RECT 96.260 7.410 99.025 7.650 ;
      RECT 101.735 5.615 102.435 7.170 ;
      RECT 101.110 5.140 103.060 5.380 ;
      RECT 101.160 7.410 103.825 7.650 ;
      RECT 106.635 5.615 107.335 7.170 ;
      POLYGON 107.960 5.380 107.855 5.380 107.855 7.410 107.910 7.410 107.910 7.650 106.060 7.650 106.060 7.410 107.555 7.410 107.555 5.380 106.010 5.380 106.010 5.140 107.960 5.140 ;
      RECT 111.535 5.615 112.235 7.170 ;
      RECT 110.910 5.140 112.860 5.380 ;
      RECT 110.960 7.410 113.425 7.650 ;
      RECT 116.435 5.615 117.135 7.170 ;
      RECT 115.810 5.140 117.760 5.380 ;
      RECT 115.860 7.410 118.225 7.650 ;
      RECT 121.335 5.615 122.035 7.170 ;
      RECT 120.710 5.140 122.660 5.380 ;
      RECT 120.760 7.410 123.505 7.650 ;
      RECT 126.235 5.615 126.935 7.170 ;
      RECT 125.610 5.140 127.560 5.380 ;
      RECT 125.660 7.410 128.305 7.650 ;
      RECT 131.135 5.615 131.835 7.170 ;
      POLYGON 132.460 5.380 132.355 5.380 132.355 7.410 132.410 7.410 132.410 7.650 130.560 7.650 130.560 7.410 132.055 7.410 132.055 5.380 130.510 5.380 130.510 5.140 132.460 5.140 ;
      RECT 136.035 5.615 136.735 7.170 ;
      RECT 135.410 5.140 137.360 5.380 ;
      RECT 135.460 7.410 137.905 7.650 ;
      RECT 140.935 5.615 141.635 7.170 ;
      RECT 140.310 5.140 142.260 5.380 ;
      RECT 140.360 7.410 143.185 7.650 ;
      RECT 145.835 5.615 146.535 7.170 ;
      RECT 145.210 5.140 147.160 5.380 ;
      RECT 145.260 7.410 147.985 7.650 ;
      RECT 150.735 5.615 151.435 7.170 ;
      RECT 150.110 5.140 152.060 5.380 ;
      RECT 150.160 7.410 152.785 7.650 ;
      RECT 155.635 5.615 156.335 7.170 ;
      POLYGON 156.960 5.380 156.855 5.380 156.855 7.410 156.910 7.410 156.910 7.650 155.060 7.650 155.060 7.410 156.555 7.410 156.555 5.380 155.010 5.380 155.010 5.140 156.960 5.140 ;
      RECT 160.535 5.615 161.235 7.170 ;
      RECT 159.910 5.140 161.860 5.380 ;
      RECT 159.960 7.410 162.385 7.650 ;
      RECT 6.575 10.395 165.265 10.605 ;
      RECT 165.435 5.615 166.135 7.170 ;
      RECT 60.335 3.675 166.705 3.885 ;
      RECT 164.810 5.140 166.760 5.380 ;
      RECT 164.860 7.410 167.665 7.650 ;
      RECT 170.335 5.615 171.035 7.170 ;
      RECT 169.760 7.410 171.610 7.650 ;
      RECT 169.710 5.140 171.660 5.380 ;
      RECT 175.235 5.615 175.935 7.170 ;
      RECT 174.660 7.410 176.510 7.650 ;
      RECT 174.610 5.140 176.560 5.380 ;
      RECT 180.135 5.615 180.835 7.170 ;
      RECT 179.560 7.410 181.410 7.650 ;
      RECT 179.510 5.140 181.460 5.380 ;
      RECT 185.035 5.615 185.735 7.170 ;
      RECT 184.460 7.410 186.310 7.650 ;
      RECT 184.410 5.140 186.360 5.380 ;
      RECT 189.935 5.615 190.635 7.170 ;
      RECT 189.360 7.410 191.210 7.650 ;
      RECT 189.310 5.140 191.260 5.380 ;
      RECT 194.835 5.615 195.535 7.170 ;
      RECT 194.260 7.410 196.110 7.650 ;
      RECT 194.210 5.140 196.160 5.380 ;
      RECT 199.735 5.615 200.435 7.170 ;
      RECT 199.160 7.410 201.010 7.650 ;
      RECT 199.110 5.140 201.060 5.380 ;
      RECT 204.635 5.615 205.335 7.170 ;
      RECT 9.935 4.515 205.585 4.725 ;
      RECT 204.060 7.410 205.910 7.650 ;
      RECT 204.010 5.140 205.960 5.380 ;
      RECT 171.215 11.235 209.425 11.445 ;
      RECT 209.535 5.615 210.235 7.170 ;
      POLYGON 210.860 5.380 210.755 5.380 210.755 7.410 210.810 7.410 210.810 7.650 208.960 7.650 208.960 7.410 210.455 7.410 210.455 5.380 208.910 5.380 208.910 5.140 210.860 5.140 ;
      RECT 214.435 5.615 215.135 7.170 ;
      RECT 213.860 7.410 215.710 7.650 ;
      RECT 213.810 5.140 215.760 5.380 ;
      RECT 219.335 5.615 220.035 7.170 ;
      RECT 218.760 7.410 220.610 7.650 ;
      RECT 218.710 5.140 220.660 5.380 ;
      RECT 224.235 5.615 224.935 7.170 ;
      RECT 223.660 7.410 225.510 7.650 ;
      RECT 223.610 5.140 225.560 5.380 ;
      RECT 229.135 5.615 229.835 7.170 ;
      RECT 63.695 3.255 230.065 3.465 ;
      RECT 228.560 7.410 230.410 7.650 ;
      RECT 228.510 5.140 230.460 5.380 ;
      RECT 215.375 11.235 233.905 11.445 ;
      RECT 234.035 5.615 234.735 7.170 ;
      RECT 235.885 5.615 236.585 7.170 ;
      POLYGON 237.210 5.380 235.255 5.380 235.255 7.420 237.160 7.420 237.160 7.860 233.460 7.860 233.460 7.420 234.955 7.420 234.955 5.380 233.410 5.380 233.410 5.140 237.210 5.140 ;
      RECT 236.495 11.235 240.625 11.445 ;
      RECT 240.785 5.615 241.485 7.170 ;
      RECT 242.635 5.615 243.335 7.170 ;
      POLYGON 243.960 5.380 242.005 5.380 242.005 7.420 243.910 7.420 243.910 7.860 240.210 7.860 240.210 7.420 241.705 7.420 241.705 5.380 240.160 5.380 240.160 5.140 243.960 5.140 ;
    LAYER Metal2 ;
      RECT 1.800 1.275 2.040 1.875 ;
      RECT 6.600 6.885 6.840 10.645 ;
      RECT 9.960 1.325 10.200 4.765 ;
      RECT 33.480 1.325 33.720 4.345 ;
      RECT 55.080 1.325 55.320 4.765 ;
      RECT 58.440 1.325 58.680 4.345 ;
      RECT 60.360 1.325 60.600 3.925 ;
      RECT 62.760 1.325 63.000 4.345 ;
      RECT 63.720 2.625 63.960 3.505 ;
      RECT 66.600 1.325 66.840 4.345 ;
      RECT 73.320 3.635 73.560 5.405 ;
      POLYGON 73.610 7.170 72.120 7.170 72.120 10.645 71.880 10.645 71.880 7.170 71.760 7.170 71.760 5.615 73.610 5.615 ;
      RECT 74.280 4.475 74.520 7.675 ;
      RECT 78.120 3.635 78.360 5.405 ;
      POLYGON 78.510 7.170 77.400 7.170 77.400 10.645 77.160 10.645 77.160 7.170 76.660 7.170 76.660 5.615 78.510 5.615 ;
      RECT 79.080 4.475 79.320 7.675 ;
      POLYGON 82.200 5.615 83.410 5.615 83.410 7.170 81.560 7.170 81.560 5.615 81.960 5.615 81.960 0.275 82.200 0.275 ;
      RECT 82.920 3.635 83.160 5.405 ;
      RECT 87.720 3.635 87.960 5.405 ;
      POLYGON 88.310 7.170 87.000 7.170 87.000 10.645 86.760 10.645 86.760 7.170 86.460 7.170 86.460 5.615 88.310 5.615 ;
      RECT 88.680 4.475 88.920 7.675 ;
      RECT 92.520 3.635 92.760 5.405 ;
      POLYGON 93.210 7.170 91.800 7.170 91.800 10.645 91.560 10.645 91.560 7.170 91.360 7.170 91.360 5.615 93.210 5.615 ;
      RECT 93.480 4.475 93.720 7.675 ;
      RECT 97.800 3.635 98.040 5.405 ;
      POLYGON 98.110 7.170 96.600 7.170 96.600 10.645 96.360 10.645 96.360 7.170 96.260 7.170 96.260 5.615 98.110 5.615 ;
      RECT 98.760 4.475 99.000 7.675 ;
      RECT 102.600 3.635 102.840 5.405 ;
      POLYGON 103.010 7.170 101.880 7.170 101.880 10.645 101.640 10.645 101.640 7.170 101.160 7.170 101.160 5.615 103.010 5.615 ;
      RECT 103.560 4.475 103.800 7.675 ;
      POLYGON 106.680 5.615 107.910 5.615 107.910 7.170 106.060 7.170 106.060 5.615 106.440 5.615 106.440 0.275 106.680 0.275 ;
      RECT 107.400 3.635 107.640 5.405 ;
      RECT 112.200 3.635 112.440 5.405 ;
      POLYGON 112.810 7.170 111.480 7.170 111.480 10.645 111.240 10.645 111.240 7.170 110.960 7.170 110.960 5.615 112.810 5.615 ;
      RECT 113.160 4.475 113.400 7.675 ;
      RECT 117.000 3.635 117.240 5.405 ;
      POLYGON 117.710 7.170 116.280 7.170 116.280 10.645 116.040 10.645 116.040 7.170 115.860 7.170 115.860 5.615 117.710 5.615 ;
      RECT 117.960 4.475 118.200 7.675 ;
      RECT 122.280 3.635 122.520 5.405 ;
      POLYGON 122.610 7.170 121.080 7.170 121.080 10.645 120.840 10.645 120.840 7.170 120.760 7.170 120.760 5.615 122.610 5.615 ;
      RECT 123.240 4.475 123.480 7.675 ;
      RECT 127.080 3.635 127.320 5.405 ;
      POLYGON 127.510 7.170 126.360 7.170 126.360 10.645 126.120 10.645 126.120 7.170 125.660 7.170 125.660 5.615 127.510 5.615 ;
      RECT 128.040 4.475 128.280 7.675 ;
      POLYGON 131.160 5.615 132.410 5.615 132.410 7.170 130.560 7.170 130.560 5.615 130.920 5.615 130.920 0.275 131.160 0.275 ;
      RECT 131.880 3.635 132.120 5.405 ;
      RECT 136.680 3.635 136.920 5.405 ;
      POLYGON 137.310 7.170 135.960 7.170 135.960 10.645 135.720 10.645 135.720 7.170 135.460 7.170 135.460 5.615 137.310 5.615 ;
      RECT 137.640 4.475 137.880 7.675 ;
      RECT 141.480 3.635 141.720 5.405 ;
      POLYGON 142.210 7.170 140.760 7.170 140.760 10.645 140.520 10.645 140.520 7.170 140.360 7.170 140.360 5.615 142.210 5.615 ;
      RECT 142.920 4.475 143.160 7.675 ;
      RECT 146.760 3.635 147.000 5.405 ;
      POLYGON 147.110 7.170 145.560 7.170 145.560 10.645 145.320 10.645 145.320 7.170 145.260 7.170 145.260 5.615 147.110 5.615 ;
      RECT 147.720 4.475 147.960 7.675 ;
      RECT 151.560 3.635 151.800 5.405 ;
      POLYGON 152.010 7.170 150.840 7.170 150.840 10.645 150.600 10.645 150.600 7.170 150.160 7.170 150.160 5.615 152.010 5.615 ;
      RECT 152.520 4.475 152.760 7.675 ;
      POLYGON 155.640 5.615 156.910 5.615 156.910 7.170 155.060 7.170 155.060 5.615 155.400 5.615 155.400 0.275 155.640 0.275 ;
      RECT 156.360 3.635 156.600 5.405 ;
      RECT 161.160 3.635 161.400 5.405 ;
      POLYGON 161.810 7.170 160.440 7.170 160.440 10.645 160.200 10.645 160.200 7.170 159.960 7.170 159.960 5.615 161.810 5.615 ;
      RECT 162.120 4.475 162.360 7.675 ;
      RECT 166.440 3.635 166.680 5.405 ;
      POLYGON 166.710 7.170 165.240 7.170 165.240 10.645 165.000 10.645 165.000 7.170 164.860 7.170 164.860 5.615 166.710 5.615 ;
      RECT 167.400 4.475 167.640 7.675 ;
      POLYGON 170.040 5.615 171.610 5.615 171.610 7.170 169.760 7.170 169.760 5.615 169.800 5.615 169.800 0.275 170.040 0.275 ;
      RECT 171.240 4.475 171.480 5.405 ;
      RECT 171.240 7.385 171.480 11.485 ;
      POLYGON 175.320 5.615 176.510 5.615 176.510 7.170 174.660 7.170 174.660 5.615 175.080 5.615 175.080 0.275 175.320 0.275 ;
      RECT 176.040 4.475 176.280 5.405 ;
      RECT 176.040 7.385 176.280 11.485 ;
      POLYGON 180.120 5.615 181.410 5.615 181.410 7.170 179.560 7.170 179.560 5.615 179.880 5.615 179.880 0.275 180.120 0.275 ;
      RECT 180.840 4.475 181.080 5.405 ;
      RECT 180.840 7.385 181.080 11.485 ;
      POLYGON 184.920 5.615 186.310 5.615 186.310 7.170 184.460 7.170 184.460 5.615 184.680 5.615 184.680 0.275 184.920 0.275 ;
      RECT 185.640 4.475 185.880 5.405 ;
      RECT 185.640 7.385 185.880 11.485 ;
      POLYGON 189.720 5.615 191.210 5.615 191.210 7.170 189.360 7.170 189.360 5.615 189.480 5.615 189.480 0.275 189.720 0.275 ;
      RECT 190.920 4.475 191.160 5.405 ;
      RECT 190.920 7.385 191.160 11.485 ;
      POLYGON 195.000 5.615 196.110 5.615 196.110 7.170 194.260 7.170 194.260 5.615 194.760 5.615 194.760 0.275 195.000 0.275 ;
      RECT 195.720 4.475 195.960 5.405 ;
      RECT 195.720 7.385 195.960 11.485 ;
      POLYGON 199.800 5.615 201.010 5.615 201.010 7.170 199.160 7.170 199.160 5.615 199.560 5.615 199.560 0.275 199.800 0.275 ;
      RECT 200.520 4.475 200.760 5.405 ;
      RECT 200.520 7.385 200.760 11.485 ;
      POLYGON 204.600 5.615 205.910 5.615 205.910 7.170 204.060 7.170 204.060 5.615 204.360 5.615 204.360 0.275 204.600 0.275 ;
      RECT 205.320 4.475 205.560 5.405 ;
      RECT 205.320 7.385 205.560 11.485 ;
      RECT 210.120 3.215 210.360 5.405 ;
      POLYGON 210.810 7.170 209.400 7.170 209.400 11.485 209.160 11.485 209.160 7.170 208.960 7.170 208.960 5.615 210.810 5.615 ;
      POLYGON 214.200 5.615 215.710 5.615 215.710 7.170 213.860 7.170 213.860 5.615 213.960 5.615 213.960 1.535 214.200 1.535 ;
      RECT 215.400 3.215 215.640 5.405 ;
      RECT 215.400 7.385 215.640 11.485 ;
      POLYGON 219.480 5.615 220.610 5.615 220.610 7.170 218.760 7.170 218.760 5.615 219.240 5.615 219.240 1.535 219.480 1.535 ;
      RECT 220.200 3.215 220.440 5.405 ;
      RECT 220.200 7.385 220.440 11.485 ;
      POLYGON 224.280 5.615 225.510 5.615 225.510 7.170 223.660 7.170 223.660 5.615 224.040 5.615 224.040 1.535 224.280 1.535 ;
      RECT 225.000 3.215 225.240 5.405 ;
      RECT 225.000 7.385 225.240 11.485 ;
      POLYGON 229.080 5.615 230.410 5.615 230.410 7.170 228.560 7.170 228.560 5.615 228.840 5.615 228.840 1.535 229.080 1.535 ;
      RECT 229.800 3.215 230.040 5.405 ;
      RECT 229.800 7.385 230.040 11.485 ;
      RECT 236.520 7.495 236.760 11.485 ;
      POLYGON 237.160 7.170 233.880 7.170 233.880 11.485 233.640 11.485 233.640 7.170 233.460 7.170 233.460 5.615 237.160 5.615 ;
      RECT 243.240 7.495 243.480 12.325 ;
      POLYGON 243.910 7.170 240.600 7.170 240.600 11.485 240.360 11.485 240.360 7.170 240.210 7.170 240.210 5.615 243.910 5.615 ;
  END
END fc_bias_1

END LIBRARY
