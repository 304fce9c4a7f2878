# memory_cell: written by slicetile from its generator
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO memory_cell
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN memory_cell -0.000 -0.000 ;
  SIZE 41.085 BY 19.255 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.840 1.000 1.240 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 8.040 1.000 8.440 ;
    END
  END vss
  PIN bus
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 1.640 1.000 2.040 ;
    END
  END bus
  PIN hold
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 7.240 1.000 7.640 ;
    END
  END hold
  PIN cmp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 8.840 1.000 9.240 ;
    END
  END cmp
  PIN bp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 6.440 1.000 6.840 ;
    END
  END bp
  PIN ap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 5.640 1.000 6.040 ;
    END
  END ap
  PIN an
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 9.640 1.000 10.040 ;
    END
  END an
  PIN nc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 10.440 1.000 10.840 ;
    END
  END nc
  PIN f_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 4.840 1.000 5.240 ;
    END
  END f_n
  PIN b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 2.440 1.000 2.840 ;
    END
  END b_n
  PIN h_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 3.240 1.000 3.640 ;
    END
  END h_n
  PIN c_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 4.040 1.000 4.440 ;
    END
  END c_n
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 26.480 0.470 ;
      RECT 0.180 0.470 0.470 18.785 ;
      RECT 0.180 18.785 26.480 19.075 ;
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
      RECT 22.265 1.650 22.435 13.540 ;
      RECT 23.045 1.110 23.215 1.440 ;
      RECT 23.045 1.650 23.215 13.540 ;
      RECT 26.190 0.470 26.480 18.785 ;
      RECT 26.980 0.180 38.460 0.470 ;
      RECT 26.980 0.470 27.270 18.785 ;
      RECT 26.980 18.785 38.460 19.075 ;
      RECT 29.815 1.610 29.985 2.620 ;
      RECT 30.245 1.110 30.415 1.440 ;
      RECT 30.245 1.610 30.415 2.620 ;
      RECT 31.185 1.625 31.355 2.975 ;
      RECT 32.465 1.110 32.635 1.440 ;
      RECT 32.465 1.625 32.635 2.975 ;
      RECT 34.065 1.610 34.235 1.940 ;
      RECT 35.645 1.110 35.815 1.440 ;
      RECT 35.645 1.610 35.815 1.940 ;
      RECT 36.585 1.610 36.755 3.640 ;
      RECT 37.365 1.110 37.535 1.440 ;
      RECT 37.365 1.610 37.535 3.640 ;
      RECT 38.170 0.470 38.460 18.785 ;
      RECT 40.275 9.805 40.625 11.965 ;
      RECT 40.275 12.375 40.625 14.535 ;
    LAYER met1 ;
      RECT 0.125 0.740 0.525 1.340 ;
      RECT 0.180 0.180 26.480 0.470 ;
      RECT 0.180 0.470 0.470 0.740 ;
      RECT 0.180 1.340 0.470 18.785 ;
      RECT 0.180 18.785 26.480 19.075 ;
      RECT 0.740 0.645 1.000 14.555 ;
      RECT 1.215 0.645 1.475 2.620 ;
      RECT 1.845 1.115 2.105 1.435 ;
      RECT 1.845 1.610 2.105 14.975 ;
      RECT 2.320 1.115 2.580 14.555 ;
      RECT 2.720 0.645 2.980 15.395 ;
      RECT 3.195 0.645 3.455 2.620 ;
      RECT 3.825 1.115 4.085 1.435 ;
      RECT 3.825 1.610 4.085 14.975 ;
      RECT 4.300 1.115 4.560 14.555 ;
      RECT 4.700 0.645 4.960 15.815 ;
      RECT 5.175 0.645 5.435 2.620 ;
      RECT 5.805 1.115 6.065 1.435 ;
      RECT 5.805 1.610 6.065 14.975 ;
      RECT 6.280 1.115 6.540 14.555 ;
      RECT 6.680 0.645 6.940 17.495 ;
      RECT 7.155 0.645 7.415 2.340 ;
      RECT 7.785 1.115 8.045 1.435 ;
      RECT 7.785 1.690 8.045 15.395 ;
      RECT 8.260 1.115 8.520 14.555 ;
      RECT 8.660 0.645 8.920 15.395 ;
      RECT 9.135 0.645 9.395 6.400 ;
      RECT 9.765 1.115 10.025 1.435 ;
      RECT 9.765 1.790 10.025 17.915 ;
      RECT 10.240 1.115 10.500 14.555 ;
      RECT 10.640 0.645 10.900 17.495 ;
      RECT 11.115 0.645 11.375 3.670 ;
      RECT 11.745 1.115 12.005 1.435 ;
      RECT 11.745 1.580 12.005 18.335 ;
      RECT 12.220 1.115 12.480 14.555 ;
      RECT 12.795 0.470 13.055 2.040 ;
      RECT 13.925 1.115 14.185 1.435 ;
      RECT 13.925 1.750 14.185 18.335 ;
      RECT 14.400 1.115 14.660 18.335 ;
      RECT 14.975 0.470 15.235 4.500 ;
      RECT 15.755 1.115 16.015 1.435 ;
      RECT 15.755 1.690 16.015 17.495 ;
      RECT 16.230 1.115 16.490 14.555 ;
      RECT 16.805 0.470 17.065 5.360 ;
      RECT 18.085 1.115 18.345 1.435 ;
      RECT 18.085 1.830 18.345 14.975 ;
      RECT 19.365 0.645 19.625 5.360 ;
      RECT 19.840 1.115 20.100 14.555 ;
      RECT 20.240 0.645 20.500 17.495 ;
      RECT 22.220 0.645 22.480 13.500 ;
      RECT 23.000 1.115 23.260 1.435 ;
      RECT 23.000 1.690 23.260 14.555 ;
      RECT 25.760 1.115 26.020 18.335 ;
      RECT 26.190 0.470 26.480 18.785 ;
      RECT 26.980 0.180 38.460 0.470 ;
      RECT 26.980 0.470 27.270 18.785 ;
      RECT 26.980 18.785 38.460 19.075 ;
      RECT 27.440 0.645 27.700 17.915 ;
      RECT 29.770 0.645 30.030 2.620 ;
      RECT 30.200 1.115 30.460 1.435 ;
      RECT 30.200 1.610 30.460 14.555 ;
      RECT 30.620 1.115 30.880 16.235 ;
      RECT 31.140 0.470 31.400 2.985 ;
      RECT 32.420 1.115 32.680 1.435 ;
      RECT 32.420 1.615 32.680 14.975 ;
      RECT 32.840 1.115 33.100 14.555 ;
      RECT 34.020 0.470 34.280 1.920 ;
      RECT 35.600 1.115 35.860 1.435 ;
      RECT 35.600 1.630 35.860 18.335 ;
      RECT 36.020 1.115 36.280 16.235 ;
      RECT 36.540 0.470 36.800 3.670 ;
      RECT 37.320 1.115 37.580 1.435 ;
      RECT 37.320 1.580 37.580 17.915 ;
      RECT 37.740 1.115 38.000 15.815 ;
      RECT 38.160 1.640 38.560 2.240 ;
      RECT 38.170 0.470 38.460 1.640 ;
      RECT 38.170 2.240 38.460 18.785 ;
      RECT 40.275 9.805 40.625 11.965 ;
      RECT 40.275 12.375 40.625 14.535 ;
    LAYER met2 ;
      RECT 0.125 0.740 0.525 1.340 ;
      RECT 0.670 14.255 1.500 14.535 ;
      RECT 0.710 0.640 1.935 0.970 ;
      RECT 1.285 1.110 2.610 1.440 ;
      RECT 1.285 2.745 2.135 3.075 ;
      RECT 1.775 14.675 32.750 14.955 ;
      RECT 2.250 14.255 2.850 14.535 ;
      RECT 2.650 15.095 8.990 15.375 ;
      RECT 2.690 0.640 3.915 0.970 ;
      RECT 3.265 1.110 4.590 1.440 ;
      RECT 3.265 2.745 4.115 3.075 ;
      RECT 4.230 14.255 4.830 14.535 ;
      RECT 4.630 15.515 5.630 15.795 ;
      RECT 4.670 0.640 5.895 0.970 ;
      RECT 5.245 1.110 6.570 1.440 ;
      RECT 5.245 2.745 6.095 3.075 ;
      RECT 6.210 14.255 6.810 14.535 ;
      RECT 6.610 17.195 20.570 17.475 ;
      RECT 6.650 0.640 7.875 0.970 ;
      RECT 7.225 1.110 8.550 1.440 ;
      RECT 7.225 2.565 8.075 2.895 ;
      RECT 8.190 14.255 12.550 14.535 ;
      RECT 8.630 0.640 9.855 0.970 ;
      RECT 9.205 1.110 10.530 1.440 ;
      RECT 9.205 6.725 10.055 7.055 ;
      RECT 9.695 17.615 37.650 17.895 ;
      RECT 10.610 0.640 11.835 0.970 ;
      RECT 11.185 1.110 12.510 1.440 ;
      RECT 11.185 3.755 12.035 4.085 ;
      RECT 11.675 18.035 35.930 18.315 ;
      RECT 12.765 0.640 13.515 0.970 ;
      RECT 13.115 1.110 14.690 1.440 ;
      RECT 13.115 2.325 14.215 2.655 ;
      RECT 14.945 0.640 15.695 0.970 ;
      RECT 15.120 1.110 16.520 1.440 ;
      RECT 15.120 4.725 16.045 5.055 ;
      RECT 16.160 14.255 16.760 14.535 ;
      RECT 16.775 0.640 19.655 0.970 ;
      RECT 17.840 1.110 20.130 1.440 ;
      RECT 17.840 5.725 18.590 6.055 ;
      RECT 19.340 14.255 20.170 14.535 ;
      RECT 20.140 15.095 27.425 15.375 ;
      RECT 20.210 0.640 22.940 0.970 ;
      RECT 20.940 15.515 38.070 15.795 ;
      RECT 21.740 15.935 36.350 16.215 ;
      RECT 22.365 1.110 26.050 1.440 ;
      RECT 22.365 13.725 23.290 14.055 ;
      RECT 22.930 14.255 40.750 14.535 ;
      RECT 27.410 0.640 30.490 0.970 ;
      RECT 29.740 1.110 30.910 1.440 ;
      RECT 29.740 2.745 30.490 3.075 ;
      RECT 31.110 0.640 31.860 0.970 ;
      RECT 31.535 1.110 33.130 1.440 ;
      RECT 31.535 3.180 32.710 3.510 ;
      RECT 33.990 0.640 34.740 0.970 ;
      RECT 34.565 1.110 36.310 1.440 ;
      RECT 34.565 2.115 35.890 2.445 ;
      RECT 36.510 0.640 37.260 0.970 ;
      RECT 36.685 1.110 38.030 1.440 ;
      RECT 36.685 3.755 37.610 4.085 ;
      RECT 38.160 1.640 38.560 2.240 ;
      RECT 40.150 9.805 40.750 11.965 ;
      RECT 40.150 12.375 40.750 14.255 ;
    LAYER met3 ;
      RECT 0.125 0.740 0.525 1.340 ;
      RECT 1.000 1.640 1.400 14.595 ;
      RECT 2.350 2.440 2.750 14.595 ;
      RECT 3.150 7.240 3.550 15.435 ;
      RECT 4.330 3.240 4.730 14.595 ;
      RECT 5.130 8.840 5.530 15.855 ;
      RECT 6.310 4.040 6.710 14.595 ;
      RECT 8.290 4.840 8.690 14.595 ;
      RECT 16.260 5.640 16.660 14.595 ;
      RECT 19.440 6.440 19.840 14.595 ;
      RECT 20.240 8.040 20.640 15.435 ;
      RECT 21.040 9.640 21.440 15.855 ;
      RECT 21.840 10.440 22.240 16.275 ;
      RECT 24.340 0.000 38.660 13.360 ;
      RECT 40.250 10.585 40.650 11.185 ;
    LAYER met4 ;
      RECT 0.125 0.740 0.525 0.840 ;
      RECT 0.125 1.240 0.525 1.340 ;
      RECT 1.000 1.640 1.400 2.040 ;
      RECT 1.000 2.440 2.750 2.840 ;
      RECT 1.000 3.240 4.730 3.640 ;
      RECT 1.000 4.040 6.710 4.440 ;
      RECT 1.000 4.840 8.690 5.240 ;
      RECT 1.000 5.640 16.660 6.040 ;
      RECT 1.000 6.440 19.840 6.840 ;
      RECT 1.000 7.240 3.550 7.640 ;
      RECT 1.000 8.040 20.640 8.440 ;
      RECT 1.000 8.840 5.530 9.240 ;
      RECT 1.000 9.640 21.440 10.040 ;
      RECT 1.000 10.440 22.240 10.840 ;
      RECT 24.480 0.140 37.560 10.685 ;
      RECT 24.480 10.685 40.650 11.085 ;
      RECT 24.480 11.085 37.560 13.220 ;
      RECT 40.250 10.585 40.650 10.685 ;
      RECT 40.250 11.085 40.650 11.185 ;
  END
END memory_cell

END LIBRARY
