VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecl_and2_1 0 0 ;
  SIZE 48.000 BY 25.20 ;
  SYMMETRY X ;
  SITE ecl_site ;
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 10.080 1.060 15.120 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 10.080 1.540 15.120 ;
    END
  END B_N
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.140 10.080 18.340 15.120 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.620 10.080 18.820 15.120 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 45.980 10.080 46.180 15.120 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.460 10.080 46.660 15.120 ;
    END
  END Y_N
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.200 48.000 26.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.000 48.000 1.000 ;
    END
  END VEE
  PIN VCS
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.060 48.000 3.660 ;
    END
  END VCS
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.900 48.000 4.500 ;
    END
  END VREF
  OBS
    LAYER Metal1 ;
      RECT 8.000 1.000 8.300 1.470 ;
      RECT 16.650 1.000 16.950 1.470 ;
      RECT 45.650 1.000 45.950 1.470 ;
      RECT 7.920 1.470 8.380 1.630 ;
      RECT 16.570 1.470 17.030 1.630 ;
      RECT 45.320 1.470 46.280 1.630 ;
      RECT 8.000 1.630 8.300 1.700 ;
      RECT 16.650 1.630 16.950 1.700 ;
      RECT 45.650 1.630 45.950 1.700 ;
      RECT 3.700 3.210 4.000 4.010 ;
      RECT 12.350 3.210 12.650 4.010 ;
      RECT 33.425 3.210 33.725 4.010 ;
      RECT 8.005 3.305 8.295 3.370 ;
      RECT 16.655 3.305 16.945 3.370 ;
      RECT 45.655 3.305 45.945 3.595 ;
      RECT 7.920 3.370 8.380 3.530 ;
      RECT 16.570 3.370 17.030 3.530 ;
      RECT 45.320 3.370 45.655 3.530 ;
      RECT 45.945 3.370 46.280 3.530 ;
      RECT 8.005 3.530 8.295 3.595 ;
      RECT 16.655 3.530 16.945 3.595 ;
      RECT 2.875 3.740 3.700 3.980 ;
      RECT 4.000 3.740 4.825 3.980 ;
      RECT 11.525 3.740 12.350 3.980 ;
      RECT 12.650 3.740 13.475 3.980 ;
      RECT 31.675 3.740 33.425 3.980 ;
      RECT 33.725 3.740 35.475 3.980 ;
      RECT 24.400 4.120 26.100 4.420 ;
      RECT 41.050 4.120 42.750 4.420 ;
      RECT 26.100 4.150 26.875 4.390 ;
      RECT 40.275 4.150 41.050 4.390 ;
      RECT 3.500 4.215 4.200 5.770 ;
      RECT 12.150 4.215 12.850 5.770 ;
      RECT 32.300 4.215 33.000 5.770 ;
      RECT 34.150 4.215 34.850 5.770 ;
      RECT 25.600 4.630 26.300 6.185 ;
      RECT 40.850 4.630 41.550 6.185 ;
      RECT 28.300 5.250 28.600 6.090 ;
      RECT 38.550 5.250 38.850 6.390 ;
      RECT 3.700 5.980 8.000 6.280 ;
      RECT 8.000 5.980 8.300 6.540 ;
      RECT 12.350 5.980 16.650 6.280 ;
      RECT 16.650 5.980 16.950 6.540 ;
      RECT 2.925 6.010 3.700 6.250 ;
      RECT 11.575 6.010 12.350 6.250 ;
      RECT 31.725 6.020 35.425 6.090 ;
      RECT 28.300 6.090 38.550 6.390 ;
      RECT 25.800 6.390 26.100 7.350 ;
      RECT 31.725 6.390 35.425 6.460 ;
      RECT 41.050 6.390 41.350 7.350 ;
      RECT 24.975 6.420 25.800 6.660 ;
      RECT 26.100 6.420 26.925 6.660 ;
      RECT 40.225 6.420 41.050 6.660 ;
      RECT 41.350 6.420 42.175 6.660 ;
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
      RECT 0.810 11.310 4.000 11.610 ;
      RECT 18.090 11.310 23.200 11.610 ;
      RECT 33.450 11.310 37.600 11.610 ;
      RECT 45.930 11.310 46.230 17.150 ;
      RECT 4.000 11.340 4.825 11.580 ;
      RECT 11.525 11.340 13.475 11.580 ;
      RECT 23.200 11.340 24.025 11.580 ;
      RECT 28.775 11.340 30.725 11.580 ;
      RECT 37.600 11.340 38.425 11.580 ;
      RECT 12.350 11.580 12.650 11.610 ;
      RECT 29.600 11.580 29.900 11.610 ;
      RECT 33.450 11.610 33.750 24.200 ;
      RECT 3.500 11.815 4.200 13.370 ;
      RECT 12.150 11.815 12.850 13.370 ;
      RECT 22.700 11.815 23.400 13.370 ;
      RECT 29.400 11.815 30.100 13.370 ;
      RECT 37.100 11.815 37.800 13.370 ;
      RECT 31.790 12.450 32.090 19.650 ;
      RECT 45.350 12.450 45.650 22.450 ;
      RECT 3.700 13.580 4.000 24.200 ;
      RECT 12.350 13.580 12.650 24.200 ;
      RECT 22.900 13.580 23.200 20.190 ;
      RECT 29.600 13.580 29.900 20.190 ;
      RECT 37.300 13.580 37.600 17.150 ;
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
      RECT 44.420 19.270 44.580 21.130 ;
      RECT 44.350 19.350 44.420 21.050 ;
      RECT 44.580 19.350 44.650 21.050 ;
      RECT 31.860 19.650 32.020 19.730 ;
      RECT 22.570 19.960 22.900 20.120 ;
      RECT 23.200 19.960 23.530 20.120 ;
      RECT 29.270 19.960 29.600 20.120 ;
      RECT 29.900 19.960 30.230 20.120 ;
      RECT 31.860 20.670 32.020 22.530 ;
      RECT 31.790 20.750 31.860 22.450 ;
      RECT 32.020 20.750 32.090 22.450 ;
      RECT 45.420 22.450 45.580 22.530 ;
      RECT 22.900 22.810 23.200 24.200 ;
      RECT 29.600 22.810 29.900 24.200 ;
      RECT 22.570 22.880 22.900 23.040 ;
      RECT 23.200 22.880 23.530 23.040 ;
      RECT 29.270 22.880 29.600 23.040 ;
      RECT 29.900 22.880 30.230 23.040 ;
    LAYER Via1 ;
      RECT 3.755 3.265 3.945 3.455 ;
      RECT 12.405 3.265 12.595 3.455 ;
      RECT 33.480 3.265 33.670 3.455 ;
      RECT 8.055 3.355 8.245 3.545 ;
      RECT 16.705 3.355 16.895 3.545 ;
      RECT 45.705 3.355 45.895 3.545 ;
      RECT 24.455 4.175 24.645 4.365 ;
      RECT 42.505 4.175 42.695 4.365 ;
      RECT 3.550 4.280 3.740 4.470 ;
      RECT 3.960 4.280 4.150 4.470 ;
      RECT 12.200 4.280 12.390 4.470 ;
      RECT 12.610 4.280 12.800 4.470 ;
      RECT 32.350 4.280 32.540 4.470 ;
      RECT 32.760 4.280 32.950 4.470 ;
      RECT 34.200 4.280 34.390 4.470 ;
      RECT 34.610 4.280 34.800 4.470 ;
      RECT 3.550 4.690 3.740 4.880 ;
      RECT 3.960 4.690 4.150 4.880 ;
      RECT 12.200 4.690 12.390 4.880 ;
      RECT 12.610 4.690 12.800 4.880 ;
      RECT 32.350 4.690 32.540 4.880 ;
      RECT 32.760 4.690 32.950 4.880 ;
      RECT 34.200 4.690 34.390 4.880 ;
      RECT 34.610 4.690 34.800 4.880 ;
      RECT 25.650 4.700 25.840 4.890 ;
      RECT 26.060 4.700 26.250 4.890 ;
      RECT 40.900 4.700 41.090 4.890 ;
      RECT 41.310 4.700 41.500 4.890 ;
      RECT 3.550 5.100 3.740 5.290 ;
      RECT 3.960 5.100 4.150 5.290 ;
      RECT 12.200 5.100 12.390 5.290 ;
      RECT 12.610 5.100 12.800 5.290 ;
      RECT 32.350 5.100 32.540 5.290 ;
      RECT 32.760 5.100 32.950 5.290 ;
      RECT 34.200 5.100 34.390 5.290 ;
      RECT 34.610 5.100 34.800 5.290 ;
      RECT 25.650 5.110 25.840 5.300 ;
      RECT 26.060 5.110 26.250 5.300 ;
      RECT 40.900 5.110 41.090 5.300 ;
      RECT 41.310 5.110 41.500 5.300 ;
      RECT 28.355 5.305 28.545 5.495 ;
      RECT 38.605 5.305 38.795 5.495 ;
      RECT 3.550 5.510 3.740 5.700 ;
      RECT 3.960 5.510 4.150 5.700 ;
      RECT 12.200 5.510 12.390 5.700 ;
      RECT 12.610 5.510 12.800 5.700 ;
      RECT 32.350 5.510 32.540 5.700 ;
      RECT 32.760 5.510 32.950 5.700 ;
      RECT 34.200 5.510 34.390 5.700 ;
      RECT 34.610 5.510 34.800 5.700 ;
      RECT 25.650 5.520 25.840 5.710 ;
      RECT 26.060 5.520 26.250 5.710 ;
      RECT 40.900 5.520 41.090 5.710 ;
      RECT 41.310 5.520 41.500 5.710 ;
      RECT 25.650 5.930 25.840 6.120 ;
      RECT 26.060 5.930 26.250 6.120 ;
      RECT 40.900 5.930 41.090 6.120 ;
      RECT 41.310 5.930 41.500 6.120 ;
      RECT 25.855 7.105 26.045 7.295 ;
      RECT 41.105 7.105 41.295 7.295 ;
      RECT 8.055 9.285 8.245 9.475 ;
      RECT 16.705 9.285 16.895 9.475 ;
      RECT 1.345 10.305 1.535 10.495 ;
      RECT 18.625 10.305 18.815 10.495 ;
      RECT 0.865 11.365 1.055 11.555 ;
      RECT 18.145 11.365 18.335 11.555 ;
      RECT 45.985 11.365 46.175 11.555 ;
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
      RECT 31.845 12.505 32.035 12.695 ;
      RECT 45.405 12.505 45.595 12.695 ;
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
      RECT 22.955 15.505 23.145 15.695 ;
      RECT 29.655 16.905 29.845 17.095 ;
      RECT 37.355 16.905 37.545 17.095 ;
      RECT 45.985 16.905 46.175 17.095 ;
    LAYER Metal2 ;
      RECT 3.700 3.050 4.000 3.830 ;
      RECT 12.350 3.050 12.650 3.830 ;
      RECT 33.425 3.050 33.725 3.830 ;
      RECT 8.000 3.300 8.300 5.150 ;
      RECT 16.650 3.300 16.950 5.150 ;
      RECT 45.650 3.300 45.950 5.150 ;
      RECT 24.400 4.120 24.700 12.400 ;
      RECT 42.450 4.120 42.750 12.400 ;
      RECT 2.925 4.215 4.775 4.850 ;
      RECT 11.575 4.215 13.425 4.850 ;
      RECT 31.725 4.215 35.425 5.770 ;
      RECT 25.025 4.630 26.875 6.185 ;
      RECT 40.275 4.630 42.125 6.185 ;
      RECT 2.925 4.850 8.000 5.150 ;
      RECT 11.575 4.850 16.650 5.150 ;
      RECT 2.925 5.150 4.775 5.770 ;
      RECT 11.575 5.150 13.425 5.770 ;
      RECT 26.875 5.200 28.650 5.600 ;
      RECT 38.500 5.200 40.275 5.600 ;
      RECT 25.800 6.810 26.100 7.590 ;
      RECT 41.050 6.810 41.350 7.590 ;
      RECT 8.000 9.230 8.300 12.750 ;
      RECT 16.650 9.230 16.950 12.750 ;
      RECT 2.925 11.815 4.775 12.450 ;
      RECT 11.575 11.815 13.425 12.450 ;
      RECT 22.125 11.815 23.975 12.400 ;
      RECT 28.825 11.815 30.675 13.370 ;
      RECT 36.525 11.815 38.375 12.400 ;
      RECT 22.125 12.400 28.825 12.800 ;
      RECT 30.675 12.400 32.140 12.800 ;
      RECT 36.525 12.400 38.375 13.370 ;
      RECT 38.375 12.400 45.700 12.800 ;
      RECT 2.925 12.450 4.775 13.370 ;
      RECT 4.775 12.450 8.000 12.750 ;
      RECT 11.575 12.450 13.425 13.370 ;
      RECT 13.425 12.450 16.650 12.750 ;
      RECT 22.125 12.800 23.975 13.370 ;
      RECT 46.410 14.850 46.460 15.120 ;
      RECT 46.660 14.850 46.710 15.750 ;
      RECT 46.410 15.120 46.660 15.750 ;
      RECT 22.900 15.450 46.410 15.750 ;
      RECT 29.600 16.850 46.230 17.150 ;
    LAYER Via2 ;
      RECT 3.755 3.265 3.945 3.455 ;
      RECT 12.405 3.265 12.595 3.455 ;
      RECT 33.480 3.265 33.670 3.455 ;
      RECT 33.480 4.905 33.670 5.095 ;
      RECT 45.705 4.905 45.895 5.095 ;
      RECT 25.855 7.105 26.045 7.295 ;
      RECT 41.105 7.105 41.295 7.295 ;
      RECT 8.055 9.805 8.245 9.995 ;
      RECT 16.705 10.405 16.895 10.595 ;
    LAYER Metal3 ;
      RECT 33.425 4.850 45.950 5.150 ;
      RECT 25.800 7.050 26.100 10.050 ;
      RECT 41.050 7.050 41.350 10.650 ;
      RECT 8.000 9.750 25.800 10.050 ;
      RECT 16.650 10.350 41.050 10.650 ;
  END
END ecl_and2_1

END LIBRARY
