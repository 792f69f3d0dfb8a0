VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecl_div2_1 0 0 ;
  SIZE 76.800 BY 25.20 ;
  SYMMETRY X ;
  SITE ecl_site ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 10.080 1.060 15.120 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 10.080 1.540 15.120 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 45.980 10.080 46.180 15.120 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.460 10.080 46.660 15.120 ;
    END
  END Q_N
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.200 76.800 26.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.000 76.800 1.000 ;
    END
  END VEE
  PIN VCS
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.060 76.800 3.660 ;
    END
  END VCS
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.900 76.800 4.500 ;
    END
  END VREF
  OBS
    LAYER Metal1 ;
      RECT 8.000 1.000 8.300 1.470 ;
      RECT 16.650 1.000 16.950 1.470 ;
      RECT 45.650 1.000 45.950 1.470 ;
      RECT 74.450 1.000 74.750 1.470 ;
      RECT 7.920 1.470 8.380 1.630 ;
      RECT 16.570 1.470 17.030 1.630 ;
      RECT 45.320 1.470 46.280 1.630 ;
      RECT 74.120 1.470 75.080 1.630 ;
      RECT 8.000 1.630 8.300 1.700 ;
      RECT 16.650 1.630 16.950 1.700 ;
      RECT 45.650 1.630 45.950 1.700 ;
      RECT 74.450 1.630 74.750 1.700 ;
      RECT 3.700 3.210 4.000 4.010 ;
      RECT 12.350 3.210 12.650 4.010 ;
      RECT 33.425 3.210 33.725 4.010 ;
      RECT 62.225 3.210 62.525 4.010 ;
      RECT 8.005 3.305 8.295 3.370 ;
      RECT 16.655 3.305 16.945 3.370 ;
      RECT 45.655 3.305 45.945 3.595 ;
      RECT 74.455 3.305 74.745 3.595 ;
      RECT 7.920 3.370 8.380 3.530 ;
      RECT 16.570 3.370 17.030 3.530 ;
      RECT 45.320 3.370 45.655 3.530 ;
      RECT 45.945 3.370 46.280 3.530 ;
      RECT 74.120 3.370 74.455 3.530 ;
      RECT 74.745 3.370 75.080 3.530 ;
      RECT 8.005 3.530 8.295 3.595 ;
      RECT 16.655 3.530 16.945 3.595 ;
      RECT 2.875 3.740 3.700 3.980 ;
      RECT 4.000 3.740 4.825 3.980 ;
      RECT 11.525 3.740 12.350 3.980 ;
      RECT 12.650 3.740 13.475 3.980 ;
      RECT 31.675 3.740 33.425 3.980 ;
      RECT 33.725 3.740 35.475 3.980 ;
      RECT 60.475 3.740 62.225 3.980 ;
      RECT 62.525 3.740 64.275 3.980 ;
      RECT 24.400 4.120 26.100 4.420 ;
      RECT 41.050 4.120 42.750 4.420 ;
      RECT 53.200 4.120 54.900 4.420 ;
      RECT 69.850 4.120 71.550 4.420 ;
      RECT 26.100 4.150 26.875 4.390 ;
      RECT 40.275 4.150 41.050 4.390 ;
      RECT 54.900 4.150 55.675 4.390 ;
      RECT 69.075 4.150 69.850 4.390 ;
      RECT 3.500 4.215 4.200 5.770 ;
      RECT 12.150 4.215 12.850 5.770 ;
      RECT 32.300 4.215 33.000 5.770 ;
      RECT 34.150 4.215 34.850 5.770 ;
      RECT 61.100 4.215 61.800 5.770 ;
      RECT 62.950 4.215 63.650 5.770 ;
      RECT 25.600 4.630 26.300 6.185 ;
      RECT 40.850 4.630 41.550 6.185 ;
      RECT 54.400 4.630 55.100 6.185 ;
      RECT 69.650 4.630 70.350 6.185 ;
      RECT 28.300 5.250 28.600 6.090 ;
      RECT 38.550 5.250 38.850 6.390 ;
      RECT 57.100 5.250 57.400 6.090 ;
      RECT 67.350 5.250 67.650 6.390 ;
      RECT 3.700 5.980 8.000 6.280 ;
      RECT 8.000 5.980 8.300 6.540 ;
      RECT 12.350 5.980 16.650 6.280 ;
      RECT 16.650 5.980 16.950 6.540 ;
      RECT 2.925 6.010 3.700 6.250 ;
      RECT 11.575 6.010 12.350 6.250 ;
      RECT 31.725 6.020 35.425 6.090 ;
      RECT 60.525 6.020 64.225 6.090 ;
      RECT 28.300 6.090 38.550 6.390 ;
      RECT 57.100 6.090 67.350 6.390 ;
      RECT 25.800 6.390 26.100 7.350 ;
      RECT 31.725 6.390 35.425 6.460 ;
      RECT 41.050 6.390 41.350 7.350 ;
      RECT 54.600 6.390 54.900 7.350 ;
      RECT 60.525 6.390 64.225 6.460 ;
      RECT 69.850 6.390 70.150 7.350 ;
      RECT 24.975 6.420 25.800 6.660 ;
      RECT 26.100 6.420 26.925 6.660 ;
      RECT 40.225 6.420 41.050 6.660 ;
      RECT 41.350 6.420 42.175 6.660 ;
      RECT 53.775 6.420 54.600 6.660 ;
      RECT 54.900 6.420 55.725 6.660 ;
      RECT 69.025 6.420 69.850 6.660 ;
      RECT 70.150 6.420 70.975 6.660 ;
      RECT 7.920 6.540 8.380 6.700 ;
      RECT 16.570 6.540 17.030 6.700 ;
      RECT 8.000 6.700 8.300 6.770 ;
      RECT 16.650 6.700 16.950 6.770 ;
      RECT 8.005 9.235 8.295 9.300 ;
      RECT 16.655 9.235 16.945 9.300 ;
      RECT 7.920 9.300 8.380 9.460 ;
      RECT 16.570 9.300 17.030 9.460 ;
      RECT 8.005 9.460 8.295 9.525 ;
      RECT 16.655 9.460 16.945 9.525 ;
      RECT 1.290 10.250 12.350 10.550 ;
      RECT 12.350 10.250 12.650 11.340 ;
      RECT 18.570 10.250 29.600 10.550 ;
      RECT 29.600 10.250 29.900 11.340 ;
      RECT 45.930 10.250 58.400 10.550 ;
      RECT 58.400 10.250 58.700 11.340 ;
      RECT 45.930 10.550 46.230 17.150 ;
      RECT 0.810 11.310 4.000 11.610 ;
      RECT 17.610 11.310 23.200 11.610 ;
      RECT 33.450 11.310 37.600 11.610 ;
      RECT 44.000 11.310 45.930 11.610 ;
      RECT 47.370 11.310 52.000 11.610 ;
      RECT 62.250 11.310 66.400 11.610 ;
      RECT 72.800 11.310 75.030 11.610 ;
      RECT 4.000 11.340 4.825 11.580 ;
      RECT 11.525 11.340 13.475 11.580 ;
      RECT 23.200 11.340 24.025 11.580 ;
      RECT 28.775 11.340 30.725 11.580 ;
      RECT 37.600 11.340 38.425 11.580 ;
      RECT 43.175 11.340 44.000 11.580 ;
      RECT 52.000 11.340 52.825 11.580 ;
      RECT 57.575 11.340 59.525 11.580 ;
      RECT 66.400 11.340 67.225 11.580 ;
      RECT 71.975 11.340 72.800 11.580 ;
      RECT 12.350 11.580 12.650 11.610 ;
      RECT 29.600 11.580 29.900 11.610 ;
      RECT 58.400 11.580 58.700 11.610 ;
      RECT 33.450 11.610 33.750 15.750 ;
      RECT 62.250 11.610 62.550 15.750 ;
      RECT 74.730 11.610 75.030 17.150 ;
      RECT 3.500 11.815 4.200 13.370 ;
      RECT 12.150 11.815 12.850 13.370 ;
      RECT 22.700 11.815 23.400 13.370 ;
      RECT 29.400 11.815 30.100 13.370 ;
      RECT 37.100 11.815 37.800 13.370 ;
      RECT 43.800 11.815 44.500 13.370 ;
      RECT 51.500 11.815 52.200 13.370 ;
      RECT 58.200 11.815 58.900 13.370 ;
      RECT 65.900 11.815 66.600 13.370 ;
      RECT 72.600 11.815 73.300 13.370 ;
      RECT 31.790 12.450 32.090 19.650 ;
      RECT 45.350 12.450 45.650 22.450 ;
      RECT 60.590 12.450 60.890 19.650 ;
      RECT 74.150 12.450 74.450 22.450 ;
      RECT 3.700 13.580 4.000 24.200 ;
      RECT 12.350 13.580 12.650 24.200 ;
      RECT 22.900 13.580 23.200 20.190 ;
      RECT 29.600 13.580 29.900 20.190 ;
      RECT 37.300 13.580 37.600 17.150 ;
      RECT 44.000 13.580 44.300 15.750 ;
      RECT 51.700 13.580 52.000 20.190 ;
      RECT 58.400 13.580 58.700 20.190 ;
      RECT 66.100 13.580 66.400 17.150 ;
      RECT 72.800 13.580 73.100 15.750 ;
      RECT 2.925 13.610 3.700 13.850 ;
      RECT 4.000 13.610 4.775 13.850 ;
      RECT 11.575 13.610 12.350 13.850 ;
      RECT 12.650 13.610 13.425 13.850 ;
      RECT 22.125 13.610 22.900 13.850 ;
      RECT 23.200 13.610 23.975 13.850 ;
      RECT 28.825 13.610 29.600 13.850 ;
      RECT 29.900 13.610 30.675 13.850 ;
      RECT 36.525 13.610 37.300 13.850 ;
      RECT 37.600 13.610 38.375 13.850 ;
      RECT 43.225 13.610 44.000 13.850 ;
      RECT 44.300 13.610 45.075 13.850 ;
      RECT 50.925 13.610 51.700 13.850 ;
      RECT 52.000 13.610 52.775 13.850 ;
      RECT 57.625 13.610 58.400 13.850 ;
      RECT 58.700 13.610 59.475 13.850 ;
      RECT 65.325 13.610 66.100 13.850 ;
      RECT 66.400 13.610 67.175 13.850 ;
      RECT 72.025 13.610 72.800 13.850 ;
      RECT 73.100 13.610 73.875 13.850 ;
      RECT 44.420 19.270 44.580 21.130 ;
      RECT 73.220 19.270 73.380 21.130 ;
      RECT 44.350 19.350 44.420 21.050 ;
      RECT 44.580 19.350 44.650 21.050 ;
      RECT 73.150 19.350 73.220 21.050 ;
      RECT 73.380 19.350 73.450 21.050 ;
      RECT 31.860 19.650 32.020 19.730 ;
      RECT 60.660 19.650 60.820 19.730 ;
      RECT 22.570 19.960 22.900 20.120 ;
      RECT 23.200 19.960 23.530 20.120 ;
      RECT 29.270 19.960 29.600 20.120 ;
      RECT 29.900 19.960 30.230 20.120 ;
      RECT 51.370 19.960 51.700 20.120 ;
      RECT 52.000 19.960 52.330 20.120 ;
      RECT 58.070 19.960 58.400 20.120 ;
      RECT 58.700 19.960 59.030 20.120 ;
      RECT 31.860 20.670 32.020 22.530 ;
      RECT 60.660 20.670 60.820 22.530 ;
      RECT 31.790 20.750 31.860 22.450 ;
      RECT 32.020 20.750 32.090 22.450 ;
      RECT 60.590 20.750 60.660 22.450 ;
      RECT 60.820 20.750 60.890 22.450 ;
      RECT 45.420 22.450 45.580 22.530 ;
      RECT 74.220 22.450 74.380 22.530 ;
      RECT 22.900 22.810 23.200 24.200 ;
      RECT 29.600 22.810 29.900 24.200 ;
      RECT 51.700 22.810 52.000 24.200 ;
      RECT 58.400 22.810 58.700 24.200 ;
      RECT 22.570 22.880 22.900 23.040 ;
      RECT 23.200 22.880 23.530 23.040 ;
      RECT 29.270 22.880 29.600 23.040 ;
      RECT 29.900 22.880 30.230 23.040 ;
      RECT 51.370 22.880 51.700 23.040 ;
      RECT 52.000 22.880 52.330 23.040 ;
      RECT 58.070 22.880 58.400 23.040 ;
      RECT 58.700 22.880 59.030 23.040 ;
    LAYER Via1 ;
      RECT 3.755 3.265 3.945 3.455 ;
      RECT 12.405 3.265 12.595 3.455 ;
      RECT 33.480 3.265 33.670 3.455 ;
      RECT 62.280 3.265 62.470 3.455 ;
      RECT 8.055 3.355 8.245 3.545 ;
      RECT 16.705 3.355 16.895 3.545 ;
      RECT 45.705 3.355 45.895 3.545 ;
      RECT 74.505 3.355 74.695 3.545 ;
      RECT 24.455 4.175 24.645 4.365 ;
      RECT 42.505 4.175 42.695 4.365 ;
      RECT 53.255 4.175 53.445 4.365 ;
      RECT 71.305 4.175 71.495 4.365 ;
      RECT 3.550 4.280 3.740 4.470 ;
      RECT 3.960 4.280 4.150 4.470 ;
      RECT 12.200 4.280 12.390 4.470 ;
      RECT 12.610 4.280 12.800 4.470 ;
      RECT 32.350 4.280 32.540 4.470 ;
      RECT 32.760 4.280 32.950 4.470 ;
      RECT 34.200 4.280 34.390 4.470 ;
      RECT 34.610 4.280 34.800 4.470 ;
      RECT 61.150 4.280 61.340 4.470 ;
      RECT 61.560 4.280 61.750 4.470 ;
      RECT 63.000 4.280 63.190 4.470 ;
      RECT 63.410 4.280 63.600 4.470 ;
      RECT 3.550 4.690 3.740 4.880 ;
      RECT 3.960 4.690 4.150 4.880 ;
      RECT 12.200 4.690 12.390 4.880 ;
      RECT 12.610 4.690 12.800 4.880 ;
      RECT 32.350 4.690 32.540 4.880 ;
      RECT 32.760 4.690 32.950 4.880 ;
      RECT 34.200 4.690 34.390 4.880 ;
      RECT 34.610 4.690 34.800 4.880 ;
      RECT 61.150 4.690 61.340 4.880 ;
      RECT 61.560 4.690 61.750 4.880 ;
      RECT 63.000 4.690 63.190 4.880 ;
      RECT 63.410 4.690 63.600 4.880 ;
      RECT 25.650 4.700 25.840 4.890 ;
      RECT 26.060 4.700 26.250 4.890 ;
      RECT 40.900 4.700 41.090 4.890 ;
      RECT 41.310 4.700 41.500 4.890 ;
      RECT 54.450 4.700 54.640 4.890 ;
      RECT 54.860 4.700 55.050 4.890 ;
      RECT 69.700 4.700 69.890 4.890 ;
      RECT 70.110 4.700 70.300 4.890 ;
      RECT 3.550 5.100 3.740 5.290 ;
      RECT 3.960 5.100 4.150 5.290 ;
      RECT 12.200 5.100 12.390 5.290 ;
      RECT 12.610 5.100 12.800 5.290 ;
      RECT 32.350 5.100 32.540 5.290 ;
      RECT 32.760 5.100 32.950 5.290 ;
      RECT 34.200 5.100 34.390 5.290 ;
      RECT 34.610 5.100 34.800 5.290 ;
      RECT 61.150 5.100 61.340 5.290 ;
      RECT 61.560 5.100 61.750 5.290 ;
      RECT 63.000 5.100 63.190 5.290 ;
      RECT 63.410 5.100 63.600 5.290 ;
      RECT 25.650 5.110 25.840 5.300 ;
      RECT 26.060 5.110 26.250 5.300 ;
      RECT 40.900 5.110 41.090 5.300 ;
      RECT 41.310 5.110 41.500 5.300 ;
      RECT 54.450 5.110 54.640 5.300 ;
      RECT 54.860 5.110 55.050 5.300 ;
      RECT 69.700 5.110 69.890 5.300 ;
      RECT 70.110 5.110 70.300 5.300 ;
      RECT 28.355 5.305 28.545 5.495 ;
      RECT 38.605 5.305 38.795 5.495 ;
      RECT 57.155 5.305 57.345 5.495 ;
      RECT 67.405 5.305 67.595 5.495 ;
      RECT 3.550 5.510 3.740 5.700 ;
      RECT 3.960 5.510 4.150 5.700 ;
      RECT 12.200 5.510 12.390 5.700 ;
      RECT 12.610 5.510 12.800 5.700 ;
      RECT 32.350 5.510 32.540 5.700 ;
      RECT 32.760 5.510 32.950 5.700 ;
      RECT 34.200 5.510 34.390 5.700 ;
      RECT 34.610 5.510 34.800 5.700 ;
      RECT 61.150 5.510 61.340 5.700 ;
      RECT 61.560 5.510 61.750 5.700 ;
      RECT 63.000 5.510 63.190 5.700 ;
      RECT 63.410 5.510 63.600 5.700 ;
      RECT 25.650 5.520 25.840 5.710 ;
      RECT 26.060 5.520 26.250 5.710 ;
      RECT 40.900 5.520 41.090 5.710 ;
      RECT 41.310 5.520 41.500 5.710 ;
      RECT 54.450 5.520 54.640 5.710 ;
      RECT 54.860 5.520 55.050 5.710 ;
      RECT 69.700 5.520 69.890 5.710 ;
      RECT 70.110 5.520 70.300 5.710 ;
      RECT 25.650 5.930 25.840 6.120 ;
      RECT 26.060 5.930 26.250 6.120 ;
      RECT 40.900 5.930 41.090 6.120 ;
      RECT 41.310 5.930 41.500 6.120 ;
      RECT 54.450 5.930 54.640 6.120 ;
      RECT 54.860 5.930 55.050 6.120 ;
      RECT 69.700 5.930 69.890 6.120 ;
      RECT 70.110 5.930 70.300 6.120 ;
      RECT 25.855 7.105 26.045 7.295 ;
      RECT 41.105 7.105 41.295 7.295 ;
      RECT 54.655 7.105 54.845 7.295 ;
      RECT 69.905 7.105 70.095 7.295 ;
      RECT 8.055 9.285 8.245 9.475 ;
      RECT 16.705 9.285 16.895 9.475 ;
      RECT 1.345 10.305 1.535 10.495 ;
      RECT 18.625 10.305 18.815 10.495 ;
      RECT 0.865 11.365 1.055 11.555 ;
      RECT 17.665 11.365 17.855 11.555 ;
      RECT 45.985 11.365 46.175 11.555 ;
      RECT 47.425 11.365 47.615 11.555 ;
      RECT 3.550 11.880 3.740 12.070 ;
      RECT 3.960 11.880 4.150 12.070 ;
      RECT 12.200 11.880 12.390 12.070 ;
      RECT 12.610 11.880 12.800 12.070 ;
      RECT 22.750 11.880 22.940 12.070 ;
      RECT 23.160 11.880 23.350 12.070 ;
      RECT 29.450 11.880 29.640 12.070 ;
      RECT 29.860 11.880 30.050 12.070 ;
      RECT 37.150 11.880 37.340 12.070 ;
      RECT 37.560 11.880 37.750 12.070 ;
      RECT 43.850 11.880 44.040 12.070 ;
      RECT 44.260 11.880 44.450 12.070 ;
      RECT 51.550 11.880 51.740 12.070 ;
      RECT 51.960 11.880 52.150 12.070 ;
      RECT 58.250 11.880 58.440 12.070 ;
      RECT 58.660 11.880 58.850 12.070 ;
      RECT 65.950 11.880 66.140 12.070 ;
      RECT 66.360 11.880 66.550 12.070 ;
      RECT 72.650 11.880 72.840 12.070 ;
      RECT 73.060 11.880 73.250 12.070 ;
      RECT 3.550 12.290 3.740 12.480 ;
      RECT 3.960 12.290 4.150 12.480 ;
      RECT 12.200 12.290 12.390 12.480 ;
      RECT 12.610 12.290 12.800 12.480 ;
      RECT 22.750 12.290 22.940 12.480 ;
      RECT 23.160 12.290 23.350 12.480 ;
      RECT 29.450 12.290 29.640 12.480 ;
      RECT 29.860 12.290 30.050 12.480 ;
      RECT 37.150 12.290 37.340 12.480 ;
      RECT 37.560 12.290 37.750 12.480 ;
      RECT 43.850 12.290 44.040 12.480 ;
      RECT 44.260 12.290 44.450 12.480 ;
      RECT 51.550 12.290 51.740 12.480 ;
      RECT 51.960 12.290 52.150 12.480 ;
      RECT 58.250 12.290 58.440 12.480 ;
      RECT 58.660 12.290 58.850 12.480 ;
      RECT 65.950 12.290 66.140 12.480 ;
      RECT 66.360 12.290 66.550 12.480 ;
      RECT 72.650 12.290 72.840 12.480 ;
      RECT 73.060 12.290 73.250 12.480 ;
      RECT 31.845 12.505 32.035 12.695 ;
      RECT 45.405 12.505 45.595 12.695 ;
      RECT 60.645 12.505 60.835 12.695 ;
      RECT 74.205 12.505 74.395 12.695 ;
      RECT 3.550 12.700 3.740 12.890 ;
      RECT 3.960 12.700 4.150 12.890 ;
      RECT 12.200 12.700 12.390 12.890 ;
      RECT 12.610 12.700 12.800 12.890 ;
      RECT 22.750 12.700 22.940 12.890 ;
      RECT 23.160 12.700 23.350 12.890 ;
      RECT 29.450 12.700 29.640 12.890 ;
      RECT 29.860 12.700 30.050 12.890 ;
      RECT 37.150 12.700 37.340 12.890 ;
      RECT 37.560 12.700 37.750 12.890 ;
      RECT 43.850 12.700 44.040 12.890 ;
      RECT 44.260 12.700 44.450 12.890 ;
      RECT 51.550 12.700 51.740 12.890 ;
      RECT 51.960 12.700 52.150 12.890 ;
      RECT 58.250 12.700 58.440 12.890 ;
      RECT 58.660 12.700 58.850 12.890 ;
      RECT 65.950 12.700 66.140 12.890 ;
      RECT 66.360 12.700 66.550 12.890 ;
      RECT 72.650 12.700 72.840 12.890 ;
      RECT 73.060 12.700 73.250 12.890 ;
      RECT 3.550 13.110 3.740 13.300 ;
      RECT 3.960 13.110 4.150 13.300 ;
      RECT 12.200 13.110 12.390 13.300 ;
      RECT 12.610 13.110 12.800 13.300 ;
      RECT 22.750 13.110 22.940 13.300 ;
      RECT 23.160 13.110 23.350 13.300 ;
      RECT 29.450 13.110 29.640 13.300 ;
      RECT 29.860 13.110 30.050 13.300 ;
      RECT 37.150 13.110 37.340 13.300 ;
      RECT 37.560 13.110 37.750 13.300 ;
      RECT 43.850 13.110 44.040 13.300 ;
      RECT 44.260 13.110 44.450 13.300 ;
      RECT 51.550 13.110 51.740 13.300 ;
      RECT 51.960 13.110 52.150 13.300 ;
      RECT 58.250 13.110 58.440 13.300 ;
      RECT 58.660 13.110 58.850 13.300 ;
      RECT 65.950 13.110 66.140 13.300 ;
      RECT 66.360 13.110 66.550 13.300 ;
      RECT 72.650 13.110 72.840 13.300 ;
      RECT 73.060 13.110 73.250 13.300 ;
      RECT 22.955 15.505 23.145 15.695 ;
      RECT 33.505 15.505 33.695 15.695 ;
      RECT 44.055 15.505 44.245 15.695 ;
      RECT 51.755 15.505 51.945 15.695 ;
      RECT 62.305 15.505 62.495 15.695 ;
      RECT 72.855 15.505 73.045 15.695 ;
      RECT 29.655 16.905 29.845 17.095 ;
      RECT 37.355 16.905 37.545 17.095 ;
      RECT 45.985 16.905 46.175 17.095 ;
      RECT 58.455 16.905 58.645 17.095 ;
      RECT 66.155 16.905 66.345 17.095 ;
      RECT 74.785 16.905 74.975 17.095 ;
    LAYER Metal2 ;
      RECT 3.700 3.050 4.000 3.830 ;
      RECT 12.350 3.050 12.650 3.830 ;
      RECT 33.425 3.050 33.725 3.830 ;
      RECT 62.225 3.050 62.525 3.830 ;
      RECT 8.000 3.300 8.300 5.150 ;
      RECT 16.650 3.300 16.950 5.150 ;
      RECT 45.650 3.300 45.950 5.150 ;
      RECT 74.450 3.300 74.750 5.150 ;
      RECT 24.400 4.120 24.700 12.400 ;
      RECT 42.450 4.120 42.750 12.400 ;
      RECT 53.200 4.120 53.500 12.400 ;
      RECT 71.250 4.120 71.550 12.400 ;
      RECT 2.925 4.215 4.775 4.850 ;
      RECT 11.575 4.215 13.425 4.850 ;
      RECT 31.725 4.215 35.425 5.770 ;
      RECT 60.525 4.215 64.225 5.770 ;
      RECT 25.025 4.630 26.875 6.185 ;
      RECT 40.275 4.630 42.125 6.185 ;
      RECT 53.825 4.630 55.675 6.185 ;
      RECT 69.075 4.630 70.925 6.185 ;
      RECT 2.925 4.850 8.000 5.150 ;
      RECT 11.575 4.850 16.650 5.150 ;
      RECT 2.925 5.150 4.775 5.770 ;
      RECT 11.575 5.150 13.425 5.770 ;
      RECT 26.875 5.200 28.650 5.600 ;
      RECT 38.500 5.200 40.275 5.600 ;
      RECT 55.675 5.200 57.450 5.600 ;
      RECT 67.300 5.200 69.075 5.600 ;
      RECT 25.800 6.810 26.100 7.590 ;
      RECT 41.050 6.810 41.350 7.590 ;
      RECT 54.600 6.810 54.900 7.590 ;
      RECT 69.850 6.810 70.150 7.590 ;
      RECT 8.000 9.230 8.300 12.750 ;
      RECT 16.650 9.230 16.950 12.750 ;
      RECT 18.570 10.250 18.870 15.750 ;
      RECT 17.610 11.310 17.910 17.150 ;
      RECT 47.370 11.310 47.670 15.750 ;
      RECT 2.925 11.815 4.775 12.450 ;
      RECT 11.575 11.815 13.425 12.450 ;
      RECT 22.125 11.815 23.975 12.400 ;
      RECT 28.825 11.815 30.675 13.370 ;
      RECT 36.525 11.815 38.375 12.400 ;
      RECT 43.225 11.815 45.075 13.370 ;
      RECT 50.925 11.815 52.775 12.400 ;
      RECT 57.625 11.815 59.475 13.370 ;
      RECT 65.325 11.815 67.175 12.400 ;
      RECT 72.025 11.815 73.875 13.370 ;
      RECT 22.125 12.400 28.825 12.800 ;
      RECT 30.675 12.400 32.140 12.800 ;
      RECT 36.525 12.400 43.225 12.800 ;
      RECT 45.075 12.400 45.700 12.800 ;
      RECT 50.925 12.400 57.625 12.800 ;
      RECT 59.475 12.400 60.940 12.800 ;
      RECT 65.325 12.400 72.025 12.800 ;
      RECT 73.875 12.400 74.500 12.800 ;
      RECT 2.925 12.450 4.775 13.370 ;
      RECT 4.775 12.450 8.000 12.750 ;
      RECT 11.575 12.450 13.425 13.370 ;
      RECT 13.425 12.450 16.650 12.750 ;
      RECT 22.125 12.800 23.975 13.370 ;
      RECT 36.525 12.800 38.375 13.370 ;
      RECT 50.925 12.800 52.775 13.370 ;
      RECT 65.325 12.800 67.175 13.370 ;
      RECT 46.410 14.850 46.460 15.120 ;
      RECT 46.660 14.850 46.710 15.450 ;
      RECT 46.410 15.120 46.660 15.450 ;
      RECT 22.900 15.450 47.370 15.750 ;
      RECT 51.700 15.450 75.510 15.750 ;
      RECT 29.600 16.850 46.230 17.150 ;
      RECT 58.400 16.850 75.030 17.150 ;
    LAYER Via2 ;
      RECT 3.755 3.265 3.945 3.455 ;
      RECT 12.405 3.265 12.595 3.455 ;
      RECT 33.480 3.265 33.670 3.455 ;
      RECT 62.280 3.265 62.470 3.455 ;
      RECT 33.480 4.905 33.670 5.095 ;
      RECT 45.705 4.905 45.895 5.095 ;
      RECT 62.280 4.905 62.470 5.095 ;
      RECT 74.505 4.905 74.695 5.095 ;
      RECT 25.855 7.105 26.045 7.295 ;
      RECT 41.105 7.105 41.295 7.295 ;
      RECT 54.655 7.105 54.845 7.295 ;
      RECT 69.905 7.105 70.095 7.295 ;
      RECT 8.055 9.805 8.245 9.995 ;
      RECT 16.705 10.405 16.895 10.595 ;
      RECT 18.625 15.505 18.815 15.695 ;
      RECT 74.905 15.505 75.095 15.695 ;
      RECT 17.665 16.905 17.855 17.095 ;
      RECT 74.405 16.905 74.595 17.095 ;
    LAYER Metal3 ;
      RECT 33.425 4.850 45.950 5.150 ;
      RECT 62.225 4.850 74.750 5.150 ;
      RECT 25.800 7.050 26.100 10.050 ;
      RECT 41.050 7.050 41.350 10.350 ;
      RECT 54.600 7.050 54.900 10.050 ;
      RECT 69.850 7.050 70.150 10.650 ;
      RECT 8.000 9.750 25.800 10.050 ;
      RECT 42.850 9.750 43.150 10.650 ;
      RECT 43.150 9.750 54.600 10.050 ;
      RECT 9.850 10.050 10.150 11.550 ;
      RECT 16.650 10.350 42.850 10.650 ;
      RECT 44.850 10.350 45.150 11.850 ;
      RECT 45.150 10.350 69.850 10.650 ;
      RECT 9.850 11.550 44.850 11.850 ;
      RECT 18.570 15.450 75.150 15.750 ;
      RECT 17.610 16.850 74.650 17.150 ;
  END
END ecl_div2_1

END LIBRARY
