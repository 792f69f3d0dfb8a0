VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecl_bias_1 0 0 ;
  SIZE 48.000 BY 25.20 ;
  SYMMETRY X ;
  SITE ecl_site ;
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.740 10.080 27.940 15.120 ;
    END
  END PD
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
    DIRECTION OUTPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.060 48.000 3.660 ;
    END
  END VCS
  PIN VREF
    DIRECTION OUTPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.900 48.000 4.500 ;
    END
  END VREF
  OBS
    LAYER Metal1 ;
      RECT 11.850 1.000 12.150 8.300 ;
      RECT 37.820 1.000 38.080 2.090 ;
      RECT 39.250 1.000 39.510 2.090 ;
      RECT 41.230 1.000 41.490 3.090 ;
      RECT 43.210 1.000 43.470 3.090 ;
      RECT 45.190 1.000 45.450 5.090 ;
      RECT 46.620 1.000 46.880 2.090 ;
      RECT 47.310 1.000 47.610 16.750 ;
      RECT 36.990 1.230 37.250 1.515 ;
      RECT 38.420 1.230 38.680 1.515 ;
      RECT 39.850 1.230 40.110 3.090 ;
      RECT 41.830 1.230 42.090 2.015 ;
      RECT 43.810 1.230 44.070 2.855 ;
      RECT 45.790 1.230 46.050 1.515 ;
      RECT 29.350 1.240 35.450 2.100 ;
      RECT 36.975 1.515 37.265 1.805 ;
      RECT 38.405 1.515 38.695 1.805 ;
      RECT 45.775 1.515 46.065 1.805 ;
      RECT 36.990 1.805 37.250 2.090 ;
      RECT 38.420 1.805 38.680 2.090 ;
      RECT 45.790 1.805 46.050 2.090 ;
      RECT 41.815 2.015 42.105 2.305 ;
      RECT 25.350 2.050 28.390 2.350 ;
      RECT 28.390 2.050 28.620 2.540 ;
      RECT 28.620 2.300 28.990 2.600 ;
      RECT 28.990 2.300 29.750 2.615 ;
      RECT 37.330 2.300 37.740 2.460 ;
      RECT 38.760 2.300 39.170 2.460 ;
      RECT 46.130 2.300 46.540 2.460 ;
      RECT 41.830 2.305 42.090 3.090 ;
      RECT 35.155 2.340 35.445 2.630 ;
      RECT 25.350 2.350 25.650 2.990 ;
      RECT 29.750 2.355 32.010 2.615 ;
      RECT 32.530 2.355 35.155 2.615 ;
      RECT 35.445 2.355 35.550 2.630 ;
      RECT 37.435 2.460 37.635 2.655 ;
      RECT 38.865 2.460 39.065 2.655 ;
      RECT 46.235 2.460 46.435 2.655 ;
      RECT 28.400 2.540 28.620 2.600 ;
      RECT 28.990 2.615 29.250 12.655 ;
      RECT 29.455 2.615 29.745 2.630 ;
      RECT 31.750 2.615 32.010 12.655 ;
      RECT 32.530 2.615 32.790 12.655 ;
      RECT 28.020 2.620 28.180 22.580 ;
      RECT 35.290 2.630 35.550 12.655 ;
      RECT 37.390 2.655 37.680 2.945 ;
      RECT 38.820 2.655 39.110 2.945 ;
      RECT 46.190 2.655 46.480 2.945 ;
      RECT 3.750 2.690 6.650 2.990 ;
      RECT 8.850 2.690 10.750 2.990 ;
      RECT 15.550 2.690 15.850 3.510 ;
      RECT 15.850 2.690 17.450 2.990 ;
      RECT 23.850 2.690 25.350 2.990 ;
      RECT 2.925 2.720 3.750 2.960 ;
      RECT 10.750 2.720 11.575 2.960 ;
      RECT 17.450 2.720 18.275 2.960 ;
      RECT 23.025 2.720 23.850 2.960 ;
      RECT 30.370 2.795 30.630 7.580 ;
      RECT 33.910 2.795 34.170 7.580 ;
      RECT 43.795 2.855 44.085 3.145 ;
      RECT 8.850 2.990 9.150 4.960 ;
      RECT 39.900 3.090 40.060 3.460 ;
      RECT 43.810 3.145 44.070 5.090 ;
      RECT 3.550 3.195 4.250 4.750 ;
      RECT 10.250 3.195 10.950 4.750 ;
      RECT 16.950 3.195 17.650 4.750 ;
      RECT 23.650 3.195 24.350 4.750 ;
      RECT 40.060 3.300 43.130 3.460 ;
      RECT 40.570 3.460 40.770 3.655 ;
      RECT 40.525 3.655 40.815 3.945 ;
      RECT 2.250 4.960 4.050 5.260 ;
      RECT 8.850 4.960 10.750 5.260 ;
      RECT 23.850 4.960 26.350 5.260 ;
      RECT 17.855 4.965 18.145 5.255 ;
      RECT 4.050 4.990 4.825 5.230 ;
      RECT 10.750 4.990 11.525 5.230 ;
      RECT 16.375 4.990 17.855 5.230 ;
      RECT 18.145 4.990 18.225 5.230 ;
      RECT 23.075 4.990 23.850 5.230 ;
      RECT 44.150 5.300 45.110 5.460 ;
      RECT 44.530 5.460 44.730 5.655 ;
      RECT 44.485 5.655 44.775 5.945 ;
      RECT 30.320 7.580 30.680 7.870 ;
      RECT 33.860 7.580 34.220 7.870 ;
      RECT 30.370 7.870 30.630 12.655 ;
      RECT 33.910 7.870 34.170 12.655 ;
      RECT 8.080 8.300 8.240 8.635 ;
      RECT 11.190 8.300 12.810 9.260 ;
      RECT 15.760 8.300 15.920 8.630 ;
      RECT 15.690 8.630 17.050 8.930 ;
      RECT 8.015 8.635 8.305 8.925 ;
      RECT 8.080 8.925 8.240 9.260 ;
      RECT 15.760 8.930 15.920 9.260 ;
      RECT 11.850 9.260 12.150 11.180 ;
      RECT 5.760 9.700 5.920 10.035 ;
      RECT 16.520 9.700 16.680 10.030 ;
      RECT 16.450 10.030 18.150 10.330 ;
      RECT 5.695 10.035 5.985 10.325 ;
      RECT 5.760 10.325 5.920 10.660 ;
      RECT 16.520 10.330 16.680 10.660 ;
      RECT 4.330 11.100 4.490 12.460 ;
      RECT 7.220 11.100 7.380 11.560 ;
      RECT 12.850 11.100 13.010 11.560 ;
      RECT 24.350 11.100 24.510 11.180 ;
      RECT 4.260 11.180 4.330 12.380 ;
      RECT 4.490 11.180 4.560 12.380 ;
      RECT 7.150 11.180 7.220 11.480 ;
      RECT 7.380 11.180 10.350 11.480 ;
      RECT 11.850 11.180 12.850 11.480 ;
      RECT 13.010 11.180 13.080 11.480 ;
      RECT 23.850 11.180 24.580 11.480 ;
      RECT 11.850 11.480 12.150 12.380 ;
      RECT 24.280 11.480 24.580 11.930 ;
      RECT 24.580 11.630 25.200 11.930 ;
      RECT 24.900 11.930 25.200 12.380 ;
      RECT 10.990 12.000 11.150 12.080 ;
      RECT 12.850 12.000 13.010 13.360 ;
      RECT 10.920 12.080 11.850 12.380 ;
      RECT 12.780 12.080 12.850 13.280 ;
      RECT 13.010 12.080 13.080 13.280 ;
      RECT 10.990 12.380 11.150 12.460 ;
      RECT 24.970 12.380 25.130 12.460 ;
      RECT 27.885 12.455 28.020 12.745 ;
      RECT 29.120 12.865 35.420 13.025 ;
      RECT 0.850 12.900 1.010 13.360 ;
      RECT 10.810 12.900 10.970 14.260 ;
      RECT 24.970 12.900 25.130 14.260 ;
      RECT 0.780 12.980 0.850 13.280 ;
      RECT 1.010 12.980 1.750 13.280 ;
      RECT 10.740 12.980 10.810 14.180 ;
      RECT 10.970 12.980 11.040 14.180 ;
      RECT 24.900 12.980 24.970 14.180 ;
      RECT 25.130 12.980 25.200 14.180 ;
      RECT 29.665 13.025 29.955 13.160 ;
      RECT 28.990 13.235 29.250 23.275 ;
      RECT 30.370 13.235 30.630 18.020 ;
      RECT 31.750 13.235 32.010 23.275 ;
      RECT 32.530 13.235 32.790 23.275 ;
      RECT 33.910 13.235 34.170 18.020 ;
      RECT 35.290 13.235 35.550 21.020 ;
      RECT 0.850 13.800 1.010 13.880 ;
      RECT 12.850 13.800 13.010 14.260 ;
      RECT 0.780 13.880 1.080 19.580 ;
      RECT 12.785 13.885 12.850 14.175 ;
      RECT 13.010 13.885 13.075 14.175 ;
      RECT 43.420 16.750 47.610 17.050 ;
      RECT 43.420 17.050 43.720 17.600 ;
      RECT 45.090 17.050 45.390 17.600 ;
      RECT 42.610 17.270 42.870 17.305 ;
      RECT 44.280 17.270 44.540 17.305 ;
      RECT 42.595 17.305 42.885 17.595 ;
      RECT 44.265 17.305 44.555 17.595 ;
      RECT 3.750 17.310 17.225 17.340 ;
      RECT 24.505 17.315 24.795 17.605 ;
      RECT 2.925 17.340 24.505 17.580 ;
      RECT 3.750 17.580 17.225 17.610 ;
      RECT 42.610 17.595 42.870 17.630 ;
      RECT 44.280 17.595 44.540 17.630 ;
      RECT 43.440 17.600 43.700 17.630 ;
      RECT 45.110 17.600 45.370 17.630 ;
      RECT 3.550 17.815 4.250 19.370 ;
      RECT 10.250 17.815 10.950 19.370 ;
      RECT 12.100 17.815 12.800 19.370 ;
      RECT 13.950 17.815 14.650 19.370 ;
      RECT 15.800 17.815 16.500 19.370 ;
      RECT 17.650 17.815 18.350 19.370 ;
      RECT 19.500 17.815 20.200 19.370 ;
      RECT 21.350 17.815 22.050 19.370 ;
      RECT 23.200 17.815 23.900 19.370 ;
      RECT 42.950 17.840 43.360 18.000 ;
      RECT 44.620 17.840 45.030 18.000 ;
      RECT 43.005 18.000 43.305 21.865 ;
      RECT 44.675 18.000 44.975 21.865 ;
      RECT 30.320 18.020 30.680 18.310 ;
      RECT 33.860 18.020 34.220 18.310 ;
      RECT 30.370 18.310 30.630 23.095 ;
      RECT 33.910 18.310 34.170 23.095 ;
      RECT 37.945 18.780 38.235 18.795 ;
      RECT 39.925 18.780 40.215 18.795 ;
      RECT 35.890 18.795 38.910 19.055 ;
      RECT 39.250 18.795 42.270 19.055 ;
      RECT 35.890 19.055 36.150 23.095 ;
      RECT 37.945 19.055 38.235 19.070 ;
      RECT 38.650 19.055 38.910 23.095 ;
      RECT 39.250 19.055 39.510 23.095 ;
      RECT 39.925 19.055 40.215 19.070 ;
      RECT 42.010 19.055 42.270 23.095 ;
      RECT 37.270 19.235 37.530 21.020 ;
      RECT 40.630 19.235 40.890 21.020 ;
      RECT 0.780 19.580 4.050 19.880 ;
      RECT 4.050 19.610 4.825 19.850 ;
      RECT 9.675 19.620 24.475 20.060 ;
      RECT 24.475 19.690 25.450 19.990 ;
      RECT 35.275 21.020 35.565 21.310 ;
      RECT 37.220 21.020 37.580 21.310 ;
      RECT 40.580 21.020 40.940 21.310 ;
      RECT 35.290 21.310 35.550 23.535 ;
      RECT 37.270 21.310 37.530 23.095 ;
      RECT 40.630 21.310 40.890 23.095 ;
      RECT 42.950 21.865 43.360 22.025 ;
      RECT 44.620 21.865 46.700 22.025 ;
      RECT 42.610 22.235 42.870 23.870 ;
      RECT 43.440 22.235 43.700 22.520 ;
      RECT 44.280 22.235 44.540 23.870 ;
      RECT 45.110 22.235 45.370 22.520 ;
      RECT 45.950 22.235 46.210 23.870 ;
      RECT 46.780 22.235 47.040 22.520 ;
      RECT 43.425 22.520 43.715 22.810 ;
      RECT 45.095 22.520 45.385 22.810 ;
      RECT 46.765 22.520 47.055 22.810 ;
      RECT 28.390 22.660 28.550 23.870 ;
      RECT 43.440 22.810 43.700 23.095 ;
      RECT 45.110 22.810 45.370 23.095 ;
      RECT 46.780 22.810 47.040 23.095 ;
      RECT 2.320 22.970 2.480 23.305 ;
      RECT 7.080 22.970 7.240 23.300 ;
      RECT 7.740 22.970 7.900 23.305 ;
      RECT 10.660 22.970 10.820 23.300 ;
      RECT 14.560 23.220 14.720 23.300 ;
      RECT 26.120 23.220 26.280 23.680 ;
      RECT 41.305 23.240 41.595 23.530 ;
      RECT 29.665 23.260 29.955 23.275 ;
      RECT 28.990 23.275 32.010 23.535 ;
      RECT 32.530 23.275 35.290 23.535 ;
      RECT 7.010 23.300 7.310 24.200 ;
      RECT 10.590 23.300 10.890 24.200 ;
      RECT 14.490 23.300 14.790 24.200 ;
      RECT 2.255 23.305 2.545 23.595 ;
      RECT 7.675 23.305 7.965 23.595 ;
      RECT 26.055 23.305 26.120 23.595 ;
      RECT 26.280 23.305 26.345 23.595 ;
      RECT 36.020 23.305 38.780 23.465 ;
      RECT 39.380 23.305 41.305 23.465 ;
      RECT 41.595 23.305 42.140 23.465 ;
      RECT 36.565 23.465 36.855 23.600 ;
      RECT 29.665 23.535 29.955 23.550 ;
      RECT 2.320 23.595 2.480 23.930 ;
      RECT 7.740 23.595 7.900 23.930 ;
      RECT 28.390 23.870 46.970 24.200 ;
    LAYER Via1 ;
      RECT 37.025 1.565 37.215 1.755 ;
      RECT 38.455 1.565 38.645 1.755 ;
      RECT 45.825 1.565 46.015 1.755 ;
      RECT 30.405 1.575 30.595 1.765 ;
      RECT 33.945 1.575 34.135 1.765 ;
      RECT 41.865 2.065 42.055 2.255 ;
      RECT 29.505 2.390 29.695 2.580 ;
      RECT 35.205 2.390 35.395 2.580 ;
      RECT 37.440 2.705 37.630 2.895 ;
      RECT 38.870 2.705 39.060 2.895 ;
      RECT 46.240 2.705 46.430 2.895 ;
      RECT 6.405 2.745 6.595 2.935 ;
      RECT 43.845 2.905 44.035 3.095 ;
      RECT 3.600 3.260 3.790 3.450 ;
      RECT 4.010 3.260 4.200 3.450 ;
      RECT 10.300 3.260 10.490 3.450 ;
      RECT 10.710 3.260 10.900 3.450 ;
      RECT 17.000 3.260 17.190 3.450 ;
      RECT 17.410 3.260 17.600 3.450 ;
      RECT 23.700 3.260 23.890 3.450 ;
      RECT 24.110 3.260 24.300 3.450 ;
      RECT 8.905 3.265 9.095 3.455 ;
      RECT 15.605 3.265 15.795 3.455 ;
      RECT 3.600 3.670 3.790 3.860 ;
      RECT 4.010 3.670 4.200 3.860 ;
      RECT 10.300 3.670 10.490 3.860 ;
      RECT 10.710 3.670 10.900 3.860 ;
      RECT 17.000 3.670 17.190 3.860 ;
      RECT 17.410 3.670 17.600 3.860 ;
      RECT 23.700 3.670 23.890 3.860 ;
      RECT 24.110 3.670 24.300 3.860 ;
      RECT 40.575 3.705 40.765 3.895 ;
      RECT 3.600 4.080 3.790 4.270 ;
      RECT 4.010 4.080 4.200 4.270 ;
      RECT 10.300 4.080 10.490 4.270 ;
      RECT 10.710 4.080 10.900 4.270 ;
      RECT 17.000 4.080 17.190 4.270 ;
      RECT 17.410 4.080 17.600 4.270 ;
      RECT 23.700 4.080 23.890 4.270 ;
      RECT 24.110 4.080 24.300 4.270 ;
      RECT 3.600 4.490 3.790 4.680 ;
      RECT 4.010 4.490 4.200 4.680 ;
      RECT 10.300 4.490 10.490 4.680 ;
      RECT 10.710 4.490 10.900 4.680 ;
      RECT 17.000 4.490 17.190 4.680 ;
      RECT 17.410 4.490 17.600 4.680 ;
      RECT 23.700 4.490 23.890 4.680 ;
      RECT 24.110 4.490 24.300 4.680 ;
      RECT 2.305 5.015 2.495 5.205 ;
      RECT 17.905 5.015 18.095 5.205 ;
      RECT 26.105 5.015 26.295 5.205 ;
      RECT 44.535 5.705 44.725 5.895 ;
      RECT 30.405 7.630 30.595 7.820 ;
      RECT 33.945 7.630 34.135 7.820 ;
      RECT 8.065 8.685 8.255 8.875 ;
      RECT 16.805 8.685 16.995 8.875 ;
      RECT 5.745 10.085 5.935 10.275 ;
      RECT 17.905 10.085 18.095 10.275 ;
      RECT 10.105 11.235 10.295 11.425 ;
      RECT 23.905 11.235 24.095 11.425 ;
      RECT 4.315 12.135 4.505 12.325 ;
      RECT 27.935 12.505 28.125 12.695 ;
      RECT 29.715 12.920 29.905 13.110 ;
      RECT 1.505 13.035 1.695 13.225 ;
      RECT 12.835 13.935 13.025 14.125 ;
      RECT 42.645 17.355 42.835 17.545 ;
      RECT 44.315 17.355 44.505 17.545 ;
      RECT 12.835 17.365 13.025 17.555 ;
      RECT 24.555 17.365 24.745 17.555 ;
      RECT 3.600 17.880 3.790 18.070 ;
      RECT 4.010 17.880 4.200 18.070 ;
      RECT 10.300 17.880 10.490 18.070 ;
      RECT 10.710 17.880 10.900 18.070 ;
      RECT 12.150 17.880 12.340 18.070 ;
      RECT 12.560 17.880 12.750 18.070 ;
      RECT 14.000 17.880 14.190 18.070 ;
      RECT 14.410 17.880 14.600 18.070 ;
      RECT 15.850 17.880 16.040 18.070 ;
      RECT 16.260 17.880 16.450 18.070 ;
      RECT 17.700 17.880 17.890 18.070 ;
      RECT 18.110 17.880 18.300 18.070 ;
      RECT 19.550 17.880 19.740 18.070 ;
      RECT 19.960 17.880 20.150 18.070 ;
      RECT 21.400 17.880 21.590 18.070 ;
      RECT 21.810 17.880 22.000 18.070 ;
      RECT 23.250 17.880 23.440 18.070 ;
      RECT 23.660 17.880 23.850 18.070 ;
      RECT 30.405 18.070 30.595 18.260 ;
      RECT 33.945 18.070 34.135 18.260 ;
      RECT 3.600 18.290 3.790 18.480 ;
      RECT 4.010 18.290 4.200 18.480 ;
      RECT 10.300 18.290 10.490 18.480 ;
      RECT 10.710 18.290 10.900 18.480 ;
      RECT 12.150 18.290 12.340 18.480 ;
      RECT 12.560 18.290 12.750 18.480 ;
      RECT 14.000 18.290 14.190 18.480 ;
      RECT 14.410 18.290 14.600 18.480 ;
      RECT 15.850 18.290 16.040 18.480 ;
      RECT 16.260 18.290 16.450 18.480 ;
      RECT 17.700 18.290 17.890 18.480 ;
      RECT 18.110 18.290 18.300 18.480 ;
      RECT 19.550 18.290 19.740 18.480 ;
      RECT 19.960 18.290 20.150 18.480 ;
      RECT 21.400 18.290 21.590 18.480 ;
      RECT 21.810 18.290 22.000 18.480 ;
      RECT 23.250 18.290 23.440 18.480 ;
      RECT 23.660 18.290 23.850 18.480 ;
      RECT 3.600 18.700 3.790 18.890 ;
      RECT 4.010 18.700 4.200 18.890 ;
      RECT 10.300 18.700 10.490 18.890 ;
      RECT 10.710 18.700 10.900 18.890 ;
      RECT 12.150 18.700 12.340 18.890 ;
      RECT 12.560 18.700 12.750 18.890 ;
      RECT 14.000 18.700 14.190 18.890 ;
      RECT 14.410 18.700 14.600 18.890 ;
      RECT 15.850 18.700 16.040 18.890 ;
      RECT 16.260 18.700 16.450 18.890 ;
      RECT 17.700 18.700 17.890 18.890 ;
      RECT 18.110 18.700 18.300 18.890 ;
      RECT 19.550 18.700 19.740 18.890 ;
      RECT 19.960 18.700 20.150 18.890 ;
      RECT 21.400 18.700 21.590 18.890 ;
      RECT 21.810 18.700 22.000 18.890 ;
      RECT 23.250 18.700 23.440 18.890 ;
      RECT 23.660 18.700 23.850 18.890 ;
      RECT 37.995 18.830 38.185 19.020 ;
      RECT 39.975 18.830 40.165 19.020 ;
      RECT 43.060 18.905 43.250 19.095 ;
      RECT 3.600 19.110 3.790 19.300 ;
      RECT 4.010 19.110 4.200 19.300 ;
      RECT 10.300 19.110 10.490 19.300 ;
      RECT 10.710 19.110 10.900 19.300 ;
      RECT 12.150 19.110 12.340 19.300 ;
      RECT 12.560 19.110 12.750 19.300 ;
      RECT 14.000 19.110 14.190 19.300 ;
      RECT 14.410 19.110 14.600 19.300 ;
      RECT 15.850 19.110 16.040 19.300 ;
      RECT 16.260 19.110 16.450 19.300 ;
      RECT 17.700 19.110 17.890 19.300 ;
      RECT 18.110 19.110 18.300 19.300 ;
      RECT 19.550 19.110 19.740 19.300 ;
      RECT 19.960 19.110 20.150 19.300 ;
      RECT 21.400 19.110 21.590 19.300 ;
      RECT 21.810 19.110 22.000 19.300 ;
      RECT 23.250 19.110 23.440 19.300 ;
      RECT 23.660 19.110 23.850 19.300 ;
      RECT 25.205 19.745 25.395 19.935 ;
      RECT 44.730 20.305 44.920 20.495 ;
      RECT 35.325 21.070 35.515 21.260 ;
      RECT 37.305 21.070 37.495 21.260 ;
      RECT 40.665 21.070 40.855 21.260 ;
      RECT 43.475 22.570 43.665 22.760 ;
      RECT 45.145 22.570 45.335 22.760 ;
      RECT 46.815 22.570 47.005 22.760 ;
      RECT 41.355 23.290 41.545 23.480 ;
      RECT 29.715 23.310 29.905 23.500 ;
      RECT 2.305 23.355 2.495 23.545 ;
      RECT 7.725 23.355 7.915 23.545 ;
      RECT 26.105 23.355 26.295 23.545 ;
      RECT 36.615 23.360 36.805 23.550 ;
      RECT 30.405 24.605 30.595 24.795 ;
      RECT 33.945 24.605 34.135 24.795 ;
    LAYER Metal2 ;
      RECT 37.020 1.515 37.220 3.505 ;
      RECT 38.450 1.515 38.650 6.545 ;
      RECT 45.820 1.515 46.020 7.145 ;
      RECT 30.350 1.520 30.650 24.850 ;
      RECT 33.890 1.520 34.190 24.850 ;
      RECT 41.860 2.015 42.060 8.345 ;
      RECT 29.500 2.340 29.700 7.145 ;
      RECT 35.200 2.340 35.400 6.545 ;
      RECT 37.435 2.655 37.635 8.945 ;
      RECT 38.865 2.655 39.065 8.945 ;
      RECT 46.235 2.655 46.435 8.945 ;
      RECT 6.400 2.695 6.600 6.545 ;
      RECT 43.840 2.855 44.040 6.545 ;
      RECT 8.900 2.960 9.100 3.760 ;
      RECT 15.600 2.960 15.800 3.760 ;
      RECT 2.975 3.195 4.825 4.750 ;
      RECT 9.675 3.195 11.525 4.750 ;
      RECT 16.375 3.195 18.225 4.750 ;
      RECT 23.075 3.195 24.925 4.750 ;
      RECT 40.570 3.655 40.770 7.745 ;
      RECT 5.740 4.055 5.940 23.350 ;
      RECT 10.500 4.750 10.700 5.345 ;
      RECT 16.800 4.750 17.000 8.925 ;
      RECT 24.550 4.750 24.750 17.605 ;
      RECT 2.300 4.965 2.500 23.595 ;
      RECT 17.900 4.965 18.100 10.325 ;
      RECT 26.100 4.965 26.300 23.595 ;
      RECT 8.060 5.055 8.260 8.925 ;
      RECT 36.610 5.055 36.810 23.600 ;
      RECT 23.900 5.655 24.100 11.475 ;
      RECT 41.350 5.655 41.550 23.530 ;
      RECT 44.530 5.655 44.730 8.345 ;
      RECT 1.500 6.855 1.700 13.275 ;
      RECT 37.990 7.455 38.190 19.070 ;
      RECT 39.970 8.055 40.170 19.070 ;
      RECT 44.310 8.655 44.510 19.500 ;
      RECT 43.055 10.255 43.255 19.145 ;
      RECT 10.100 11.185 10.300 17.815 ;
      RECT 4.310 12.085 4.510 17.815 ;
      RECT 27.695 12.455 27.740 12.745 ;
      RECT 27.940 12.455 28.175 12.745 ;
      RECT 29.710 12.870 29.910 23.550 ;
      RECT 12.830 13.885 13.030 17.605 ;
      RECT 42.640 17.305 42.840 20.300 ;
      RECT 2.975 17.815 4.825 19.370 ;
      RECT 9.675 17.815 24.475 19.370 ;
      RECT 25.200 19.440 25.400 20.240 ;
      RECT 44.310 19.500 45.140 19.700 ;
      RECT 45.140 19.500 45.340 22.810 ;
      RECT 46.810 19.695 47.010 22.810 ;
      RECT 44.725 20.255 44.925 20.545 ;
      RECT 42.640 20.300 44.725 20.500 ;
      RECT 43.470 20.500 43.670 22.810 ;
      RECT 35.320 20.765 35.520 21.565 ;
      RECT 37.300 20.765 37.500 21.565 ;
      RECT 40.660 20.765 40.860 21.565 ;
      RECT 7.720 23.305 7.920 23.595 ;
      RECT 5.740 23.350 7.720 23.550 ;
    LAYER Via2 ;
      RECT 3.805 3.265 3.995 3.455 ;
      RECT 8.905 3.265 9.095 3.455 ;
      RECT 15.605 3.265 15.795 3.455 ;
      RECT 37.025 3.265 37.215 3.455 ;
      RECT 5.745 4.105 5.935 4.295 ;
      RECT 8.065 5.105 8.255 5.295 ;
      RECT 10.505 5.105 10.695 5.295 ;
      RECT 36.615 5.105 36.805 5.295 ;
      RECT 23.905 5.705 24.095 5.895 ;
      RECT 41.355 5.705 41.545 5.895 ;
      RECT 6.405 6.305 6.595 6.495 ;
      RECT 35.205 6.305 35.395 6.495 ;
      RECT 38.455 6.305 38.645 6.495 ;
      RECT 43.845 6.305 44.035 6.495 ;
      RECT 1.505 6.905 1.695 7.095 ;
      RECT 29.505 6.905 29.695 7.095 ;
      RECT 45.825 6.905 46.015 7.095 ;
      RECT 37.995 7.505 38.185 7.695 ;
      RECT 40.575 7.505 40.765 7.695 ;
      RECT 39.975 8.105 40.165 8.295 ;
      RECT 41.865 8.105 42.055 8.295 ;
      RECT 44.535 8.105 44.725 8.295 ;
      RECT 37.440 8.705 37.630 8.895 ;
      RECT 38.870 8.705 39.060 8.895 ;
      RECT 44.315 8.705 44.505 8.895 ;
      RECT 46.240 8.705 46.430 8.895 ;
      RECT 27.745 10.305 27.935 10.495 ;
      RECT 43.060 10.305 43.250 10.495 ;
      RECT 39.975 12.815 40.165 13.005 ;
      RECT 25.205 19.745 25.395 19.935 ;
      RECT 29.715 19.745 29.905 19.935 ;
      RECT 46.815 19.745 47.005 19.935 ;
      RECT 35.325 21.070 35.515 21.260 ;
      RECT 37.305 21.070 37.495 21.260 ;
      RECT 40.665 21.070 40.855 21.260 ;
    LAYER Metal3 ;
      RECT 8.010 5.050 36.860 5.350 ;
      RECT 23.850 5.650 41.600 5.950 ;
      RECT 39.870 6.200 40.270 6.600 ;
      RECT 6.350 6.250 39.870 6.550 ;
      RECT 40.270 6.250 44.090 6.550 ;
      RECT 1.450 6.850 46.070 7.150 ;
      RECT 37.940 7.450 40.820 7.750 ;
      RECT 39.920 8.050 44.780 8.350 ;
      RECT 37.385 8.650 46.485 8.950 ;
      RECT 27.690 10.250 43.305 10.550 ;
      RECT 39.870 12.710 40.270 13.110 ;
      RECT 25.150 19.690 47.060 19.990 ;
      RECT 35.270 21.015 40.910 21.315 ;
    LAYER Via3 ;
      RECT 39.975 6.305 40.165 6.495 ;
      RECT 39.975 12.815 40.165 13.005 ;
    LAYER Metal4 ;
      RECT 39.870 6.200 40.270 6.600 ;
      RECT 39.870 12.710 40.270 13.110 ;
    LAYER Via4 ;
      RECT 39.975 6.305 40.165 6.495 ;
      RECT 39.975 12.815 40.165 13.005 ;
    LAYER Metal5 ;
      RECT 39.760 6.090 40.380 6.710 ;
      RECT 36.970 7.010 43.170 13.210 ;
    LAYER TopVia1 ;
      RECT 39.860 6.190 40.280 6.610 ;
    LAYER TopMetal1 ;
      RECT 39.250 5.770 40.890 7.810 ;
      RECT 37.770 7.810 42.370 12.410 ;
  END
END ecl_bias_1

END LIBRARY
