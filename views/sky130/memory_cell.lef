# memory_cell: written by slicetile from its generator
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO memory_cell
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN memory_cell -0.000 -0.000 ;
  SIZE 43.645 BY 13.360 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.840 1.000 1.240 ;
        RECT 0.000 8.340 1.000 8.740 ;
        RECT 0.000 9.840 1.000 10.240 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 4.590 1.000 4.990 ;
    END
  END vss
  PIN bus
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 5.340 1.000 5.740 ;
    END
  END bus
  PIN hold
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 6.090 1.000 6.490 ;
    END
  END hold
  PIN cmp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 6.840 1.000 7.240 ;
    END
  END cmp
  PIN bp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 11.340 1.000 11.740 ;
    END
  END bp
  PIN ap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 7.590 1.000 7.990 ;
    END
  END ap
  PIN an
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 9.090 1.000 9.490 ;
    END
  END an
  PIN nc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 10.590 1.000 10.990 ;
    END
  END nc
  PIN f_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 1.590 1.000 1.990 ;
    END
  END f_n
  PIN b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 2.340 1.000 2.740 ;
    END
  END b_n
  PIN h_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 3.090 1.000 3.490 ;
    END
  END h_n
  PIN c_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 3.840 1.000 4.240 ;
    END
  END c_n
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 26.480 0.470 ;
      RECT 0.180 0.470 0.470 12.205 ;
      RECT 0.180 12.205 26.480 12.495 ;
      RECT 1.260 1.610 1.430 2.620 ;
      RECT 1.890 1.110 2.060 1.440 ;
      RECT 1.890 1.610 2.060 2.620 ;
      RECT 3.240 1.610 3.410 2.620 ;
      RECT 3.870 1.110 4.040 1.440 ;
      RECT 3.870 1.610 4.040 2.620 ;
      RECT 5.220 1.610 5.390 2.620 ;
      RECT 5.850 1.110 6.020 1.440 ;
      RECT 5.850 1.610 6.020 2.620 ;
      RECT 7.200 1.680 7.370 2.350 ;
      RECT 7.830 1.110 8.000 1.440 ;
      RECT 7.830 1.680 8.000 2.350 ;
      RECT 9.180 1.720 9.350 6.470 ;
      RECT 9.810 1.110 9.980 1.440 ;
      RECT 9.810 1.720 9.980 6.470 ;
      RECT 11.160 1.610 11.330 3.640 ;
      RECT 11.790 1.110 11.960 1.440 ;
      RECT 11.790 1.610 11.960 3.640 ;
      RECT 12.840 1.730 13.010 2.060 ;
      RECT 13.970 1.110 14.140 1.440 ;
      RECT 13.970 1.730 14.140 2.060 ;
      RECT 15.020 1.740 15.190 4.450 ;
      RECT 15.800 1.110 15.970 1.440 ;
      RECT 15.800 1.740 15.970 4.450 ;
      RECT 16.850 1.730 17.020 5.460 ;
      RECT 18.130 1.110 18.300 1.440 ;
      RECT 18.130 1.730 18.300 5.460 ;
      RECT 19.410 1.730 19.580 5.460 ;
      RECT 22.265 1.730 22.435 5.460 ;
      RECT 23.045 1.110 23.215 1.440 ;
      RECT 23.045 1.730 23.215 5.460 ;
      RECT 23.825 1.730 23.995 5.460 ;
      RECT 24.605 1.110 24.775 1.440 ;
      RECT 24.605 1.730 24.775 5.460 ;
      RECT 26.190 0.470 26.480 12.205 ;
      RECT 26.980 0.180 41.020 0.470 ;
      RECT 26.980 0.470 27.270 12.205 ;
      RECT 26.980 12.205 41.020 12.495 ;
      RECT 29.815 1.610 29.985 2.620 ;
      RECT 30.245 1.110 30.415 1.440 ;
      RECT 30.245 1.610 30.415 2.620 ;
      RECT 32.405 1.625 32.575 2.975 ;
      RECT 33.685 1.110 33.855 1.440 ;
      RECT 33.685 1.625 33.855 2.975 ;
      RECT 36.625 1.610 36.795 1.940 ;
      RECT 38.205 1.110 38.375 1.440 ;
      RECT 38.205 1.610 38.375 1.940 ;
      RECT 39.145 1.610 39.315 3.640 ;
      RECT 39.925 1.110 40.095 1.440 ;
      RECT 39.925 1.610 40.095 3.640 ;
      RECT 40.730 0.470 41.020 12.205 ;
      RECT 42.835 2.805 43.185 4.965 ;
      RECT 42.835 5.375 43.185 7.535 ;
    LAYER met1 ;
      RECT 0.125 0.740 0.525 1.340 ;
      RECT 0.125 8.240 0.525 8.840 ;
      RECT 0.125 9.740 0.525 10.340 ;
      RECT 0.180 0.180 26.480 0.470 ;
      RECT 0.180 0.470 0.470 0.740 ;
      RECT 0.180 1.340 0.470 8.240 ;
      RECT 0.180 8.840 0.470 9.740 ;
      RECT 0.180 10.340 0.470 12.205 ;
      RECT 0.180 12.205 26.480 12.495 ;
      RECT 0.740 0.645 1.000 7.555 ;
      RECT 1.215 0.645 1.475 2.620 ;
      RECT 1.845 1.115 2.105 1.435 ;
      RECT 1.845 1.610 2.105 9.655 ;
      RECT 2.320 1.115 2.580 7.555 ;
      RECT 2.720 0.645 2.980 7.975 ;
      RECT 3.195 0.645 3.455 2.620 ;
      RECT 3.825 1.115 4.085 1.435 ;
      RECT 3.825 1.610 4.085 9.655 ;
      RECT 4.300 1.115 4.560 7.555 ;
      RECT 4.700 0.645 4.960 8.395 ;
      RECT 5.175 0.645 5.435 2.620 ;
      RECT 5.805 1.115 6.065 1.435 ;
      RECT 5.805 1.610 6.065 9.655 ;
      RECT 6.280 1.115 6.540 7.555 ;
      RECT 6.680 0.645 6.940 10.495 ;
      RECT 7.155 0.645 7.415 2.340 ;
      RECT 7.785 1.115 8.045 1.435 ;
      RECT 7.785 1.690 8.045 7.975 ;
      RECT 8.260 1.115 8.520 7.555 ;
      RECT 8.660 0.645 8.920 7.975 ;
      RECT 9.135 0.645 9.395 6.400 ;
      RECT 9.765 1.115 10.025 1.435 ;
      RECT 9.765 1.790 10.025 10.915 ;
      RECT 10.240 1.115 10.500 7.555 ;
      RECT 10.640 0.645 10.900 10.495 ;
      RECT 11.115 0.645 11.375 3.670 ;
      RECT 11.745 1.115 12.005 1.435 ;
      RECT 11.745 1.580 12.005 11.335 ;
      RECT 12.220 1.115 12.480 7.555 ;
      RECT 12.795 0.470 13.055 2.040 ;
      RECT 13.925 1.115 14.185 1.435 ;
      RECT 13.925 1.750 14.185 11.335 ;
      RECT 14.400 1.115 14.660 11.335 ;
      RECT 14.975 0.470 15.235 4.500 ;
      RECT 15.755 1.115 16.015 1.435 ;
      RECT 15.755 1.690 16.015 10.495 ;
      RECT 16.230 1.115 16.490 7.555 ;
      RECT 16.805 0.470 17.065 5.360 ;
      RECT 18.085 1.115 18.345 1.435 ;
      RECT 18.085 1.830 18.345 9.655 ;
      RECT 19.365 0.645 19.625 5.360 ;
      RECT 19.840 1.115 20.100 7.555 ;
      RECT 20.240 0.645 20.500 10.495 ;
      RECT 22.220 0.645 22.480 5.360 ;
      RECT 23.000 1.115 23.260 1.435 ;
      RECT 23.000 1.830 23.260 7.555 ;
      RECT 23.780 0.645 24.040 5.360 ;
      RECT 24.560 1.115 24.820 1.435 ;
      RECT 24.560 1.830 24.820 6.050 ;
      RECT 25.760 1.115 26.020 11.335 ;
      RECT 26.190 0.470 26.480 12.205 ;
      RECT 26.980 0.180 41.020 0.470 ;
      RECT 26.980 0.470 27.270 12.205 ;
      RECT 26.980 12.205 41.020 12.495 ;
      RECT 27.440 0.645 27.700 10.915 ;
      RECT 29.770 0.645 30.030 2.620 ;
      RECT 30.200 1.115 30.460 1.435 ;
      RECT 30.200 1.610 30.460 7.555 ;
      RECT 31.960 1.115 32.220 11.755 ;
      RECT 32.360 0.470 32.620 2.985 ;
      RECT 33.640 1.115 33.900 1.435 ;
      RECT 33.640 1.615 33.900 9.655 ;
      RECT 35.400 1.115 35.660 7.555 ;
      RECT 36.580 0.470 36.840 1.920 ;
      RECT 38.160 1.115 38.420 1.435 ;
      RECT 38.160 1.630 38.420 11.335 ;
      RECT 38.580 1.115 38.840 11.755 ;
      RECT 39.100 0.470 39.360 3.670 ;
      RECT 39.880 1.115 40.140 1.435 ;
      RECT 39.880 1.580 40.140 10.915 ;
      RECT 40.300 1.115 40.560 10.075 ;
      RECT 40.720 1.640 41.120 2.240 ;
      RECT 40.730 0.470 41.020 1.640 ;
      RECT 40.730 2.240 41.020 12.205 ;
      RECT 42.835 2.805 43.185 4.965 ;
      RECT 42.835 5.375 43.185 7.535 ;
    LAYER met2 ;
      RECT 0.125 0.740 0.525 1.340 ;
      RECT 0.125 8.240 0.525 8.840 ;
      RECT 0.125 9.740 0.525 10.340 ;
      RECT 0.670 7.255 1.500 7.535 ;
      RECT 0.710 0.640 1.935 0.970 ;
      RECT 1.285 1.110 2.610 1.440 ;
      RECT 1.285 2.745 2.135 3.075 ;
      RECT 1.775 9.355 33.970 9.635 ;
      RECT 2.250 7.255 2.850 7.535 ;
      RECT 2.650 7.675 8.990 7.955 ;
      RECT 2.690 0.640 3.915 0.970 ;
      RECT 3.265 1.110 4.590 1.440 ;
      RECT 3.265 2.745 4.115 3.075 ;
      RECT 4.230 7.255 4.830 7.535 ;
      RECT 4.630 8.095 5.630 8.375 ;
      RECT 4.670 0.640 5.895 0.970 ;
      RECT 5.245 1.110 6.570 1.440 ;
      RECT 5.245 2.745 6.095 3.075 ;
      RECT 6.210 7.255 6.810 7.535 ;
      RECT 6.610 10.195 20.570 10.475 ;
      RECT 6.650 0.640 7.875 0.970 ;
      RECT 7.225 1.110 8.550 1.440 ;
      RECT 7.225 2.565 8.075 2.895 ;
      RECT 8.190 7.255 12.550 7.535 ;
      RECT 8.630 0.640 9.855 0.970 ;
      RECT 9.205 1.110 10.530 1.440 ;
      RECT 9.205 6.725 10.055 7.055 ;
      RECT 9.695 10.615 40.210 10.895 ;
      RECT 10.610 0.640 11.835 0.970 ;
      RECT 11.185 1.110 12.510 1.440 ;
      RECT 11.185 3.755 12.035 4.085 ;
      RECT 11.675 11.035 38.490 11.315 ;
      RECT 12.765 0.640 13.515 0.970 ;
      RECT 13.115 1.110 14.690 1.440 ;
      RECT 13.115 2.325 14.215 2.655 ;
      RECT 14.945 0.640 15.695 0.970 ;
      RECT 15.120 1.110 16.520 1.440 ;
      RECT 15.120 4.725 16.045 5.055 ;
      RECT 16.160 7.255 16.760 7.535 ;
      RECT 16.775 0.640 19.655 0.970 ;
      RECT 17.840 1.110 20.130 1.440 ;
      RECT 17.840 5.725 18.590 6.055 ;
      RECT 19.770 7.255 20.370 7.535 ;
      RECT 20.210 0.640 24.070 0.970 ;
      RECT 22.700 7.675 41.020 7.955 ;
      RECT 22.930 7.255 43.310 7.535 ;
      RECT 22.970 1.110 26.050 1.440 ;
      RECT 22.970 5.725 24.850 6.055 ;
      RECT 23.500 9.775 40.630 10.055 ;
      RECT 24.300 11.455 38.910 11.735 ;
      RECT 27.410 0.640 30.490 0.970 ;
      RECT 29.740 1.110 32.250 1.440 ;
      RECT 29.740 2.745 30.490 3.075 ;
      RECT 32.330 0.640 33.080 0.970 ;
      RECT 32.755 1.110 35.690 1.440 ;
      RECT 32.755 3.180 33.930 3.510 ;
      RECT 36.550 0.640 37.300 0.970 ;
      RECT 37.125 1.110 38.870 1.440 ;
      RECT 37.125 2.115 38.450 2.445 ;
      RECT 39.070 0.640 39.820 0.970 ;
      RECT 39.245 1.110 40.590 1.440 ;
      RECT 39.245 3.755 40.170 4.085 ;
      RECT 40.720 1.640 41.120 2.240 ;
      RECT 42.710 2.805 43.310 4.965 ;
      RECT 42.710 5.375 43.310 7.255 ;
    LAYER met3 ;
      RECT 0.125 0.740 0.525 1.340 ;
      RECT 0.125 8.240 0.525 8.840 ;
      RECT 0.125 9.740 0.525 10.340 ;
      RECT 1.000 5.340 1.400 7.595 ;
      RECT 2.350 2.340 2.750 7.595 ;
      RECT 3.150 6.090 3.550 8.015 ;
      RECT 4.330 3.090 4.730 7.595 ;
      RECT 5.130 6.840 5.530 8.435 ;
      RECT 6.310 3.840 6.710 7.595 ;
      RECT 8.290 1.590 8.690 7.595 ;
      RECT 16.260 7.195 16.660 7.990 ;
      RECT 19.870 7.195 20.270 11.740 ;
      RECT 22.800 4.590 23.200 8.015 ;
      RECT 23.600 9.090 24.000 10.115 ;
      RECT 24.400 10.590 24.800 11.795 ;
      RECT 26.900 0.000 41.220 13.360 ;
      RECT 42.810 3.585 43.210 4.185 ;
    LAYER met4 ;
      RECT 1.000 0.840 8.690 1.240 ;
      RECT 1.000 1.590 8.690 1.990 ;
      RECT 1.000 2.340 2.750 2.740 ;
      RECT 1.000 3.090 4.730 3.490 ;
      RECT 1.000 3.840 6.710 4.240 ;
      RECT 1.000 4.590 23.200 4.990 ;
      RECT 1.000 5.340 1.400 5.740 ;
      RECT 1.000 6.090 3.550 6.490 ;
      RECT 1.000 6.840 5.530 7.240 ;
      RECT 1.000 7.590 16.660 7.990 ;
      RECT 1.000 8.340 24.000 8.740 ;
      RECT 1.000 9.090 24.000 9.490 ;
      RECT 1.000 9.840 24.800 10.240 ;
      RECT 1.000 10.590 24.800 10.990 ;
      RECT 1.000 11.340 20.270 11.740 ;
      RECT 27.040 0.140 40.120 3.685 ;
      RECT 27.040 3.685 43.210 4.085 ;
      RECT 27.040 4.085 40.120 13.220 ;
      RECT 42.810 3.585 43.210 3.685 ;
      RECT 42.810 4.085 43.210 4.185 ;
  END
END memory_cell

END LIBRARY
