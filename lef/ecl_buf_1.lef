VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecl_buf_1 0 0 ;
  SIZE 19.680 BY 25.20 ;
  SYMMETRY X ;
  SITE ecl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 10.080 1.060 15.120 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 10.080 1.540 15.120 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.140 10.080 18.340 15.120 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.620 10.080 18.820 15.120 ;
    END
  END Y_N
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.200 19.680 26.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -1.000 19.680 1.000 ;
    END
  END VEE
  PIN VCS
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.060 19.680 3.660 ;
    END
  END VCS
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.900 19.680 4.500 ;
    END
  END VREF
  OBS
    LAYER Metal1 ;
      RECT 16.700 1.000 17.000 1.470 ;
      RECT 16.370 1.470 17.330 1.630 ;
      RECT 16.700 1.630 17.000 1.700 ;
      RECT 8.800 3.210 9.100 4.010 ;
      RECT 16.705 3.305 16.995 3.595 ;
      RECT 16.370 3.370 16.705 3.530 ;
      RECT 16.995 3.370 17.330 3.530 ;
      RECT 7.050 3.740 8.800 3.980 ;
      RECT 9.100 3.740 10.850 3.980 ;
      RECT 7.675 4.215 8.375 5.770 ;
      RECT 9.525 4.215 10.225 5.770 ;
      RECT 7.100 6.020 10.800 6.390 ;
      RECT 10.800 6.090 16.700 6.390 ;
      RECT 16.700 6.090 17.000 6.665 ;
      RECT 7.100 6.390 10.800 6.460 ;
      RECT 16.370 6.665 17.330 6.825 ;
      RECT 16.700 6.825 17.000 6.895 ;
      RECT 16.705 10.110 16.995 10.400 ;
      RECT 16.370 10.175 16.705 10.335 ;
      RECT 16.995 10.175 17.330 10.335 ;
      RECT 1.290 10.250 12.150 10.550 ;
      RECT 12.150 10.250 12.450 11.340 ;
      RECT 0.810 11.310 5.750 11.610 ;
      RECT 5.750 11.340 6.575 11.580 ;
      RECT 11.325 11.340 13.275 11.580 ;
      RECT 12.150 11.580 12.450 11.610 ;
      RECT 5.250 11.815 5.950 13.370 ;
      RECT 11.950 11.815 12.650 13.370 ;
      RECT 5.450 13.580 5.750 20.190 ;
      RECT 12.150 13.580 18.390 13.880 ;
      RECT 4.675 13.610 5.450 13.850 ;
      RECT 5.750 13.610 6.525 13.850 ;
      RECT 11.375 13.610 12.150 13.850 ;
      RECT 12.150 13.880 12.450 20.190 ;
      RECT 5.120 19.960 5.450 20.120 ;
      RECT 5.750 19.960 6.080 20.120 ;
      RECT 11.820 19.960 12.150 20.120 ;
      RECT 12.450 19.960 12.780 20.120 ;
      RECT 5.450 22.810 5.750 24.200 ;
      RECT 12.150 22.810 12.450 24.200 ;
      RECT 5.120 22.880 5.450 23.040 ;
      RECT 5.750 22.880 6.080 23.040 ;
      RECT 11.820 22.880 12.150 23.040 ;
      RECT 12.450 22.880 12.780 23.040 ;
    LAYER Via1 ;
      RECT 8.855 3.265 9.045 3.455 ;
      RECT 16.755 3.355 16.945 3.545 ;
      RECT 7.725 4.280 7.915 4.470 ;
      RECT 8.135 4.280 8.325 4.470 ;
      RECT 9.575 4.280 9.765 4.470 ;
      RECT 9.985 4.280 10.175 4.470 ;
      RECT 7.725 4.690 7.915 4.880 ;
      RECT 8.135 4.690 8.325 4.880 ;
      RECT 9.575 4.690 9.765 4.880 ;
      RECT 9.985 4.690 10.175 4.880 ;
      RECT 7.725 5.100 7.915 5.290 ;
      RECT 8.135 5.100 8.325 5.290 ;
      RECT 9.575 5.100 9.765 5.290 ;
      RECT 9.985 5.100 10.175 5.290 ;
      RECT 7.725 5.510 7.915 5.700 ;
      RECT 8.135 5.510 8.325 5.700 ;
      RECT 9.575 5.510 9.765 5.700 ;
      RECT 9.985 5.510 10.175 5.700 ;
      RECT 16.755 10.160 16.945 10.350 ;
      RECT 1.345 10.305 1.535 10.495 ;
      RECT 0.865 11.365 1.055 11.555 ;
      RECT 5.300 11.880 5.490 12.070 ;
      RECT 5.710 11.880 5.900 12.070 ;
      RECT 12.000 11.880 12.190 12.070 ;
      RECT 12.410 11.880 12.600 12.070 ;
      RECT 5.300 12.290 5.490 12.480 ;
      RECT 5.710 12.290 5.900 12.480 ;
      RECT 12.000 12.290 12.190 12.480 ;
      RECT 12.410 12.290 12.600 12.480 ;
      RECT 5.300 12.700 5.490 12.890 ;
      RECT 5.710 12.700 5.900 12.890 ;
      RECT 12.000 12.700 12.190 12.890 ;
      RECT 12.410 12.700 12.600 12.890 ;
      RECT 5.300 13.110 5.490 13.300 ;
      RECT 5.710 13.110 5.900 13.300 ;
      RECT 12.000 13.110 12.190 13.300 ;
      RECT 12.410 13.110 12.600 13.300 ;
      RECT 18.145 13.635 18.335 13.825 ;
      RECT 5.505 15.505 5.695 15.695 ;
    LAYER Metal2 ;
      RECT 8.800 3.050 9.100 3.830 ;
      RECT 16.650 3.250 17.050 5.200 ;
      RECT 7.100 4.215 10.800 4.800 ;
      RECT 7.100 4.800 10.800 5.770 ;
      RECT 10.800 4.800 16.650 5.200 ;
      RECT 16.650 10.055 17.050 12.800 ;
      RECT 4.675 11.815 6.525 12.400 ;
      RECT 11.375 11.815 13.225 12.400 ;
      RECT 4.675 12.400 16.650 12.800 ;
      RECT 4.675 12.800 6.525 13.370 ;
      RECT 11.375 12.800 13.225 13.370 ;
      RECT 18.570 14.850 18.620 15.120 ;
      RECT 18.820 14.850 18.870 15.750 ;
      RECT 18.570 15.120 18.820 15.750 ;
      RECT 5.450 15.450 18.570 15.750 ;
    LAYER Via2 ;
      RECT 8.855 3.265 9.045 3.455 ;
  END
END ecl_buf_1

END LIBRARY
