# memory_cell: written by slicetile from its generator
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO memory_cell
  CLASS BLOCK ;
  ORIGIN 0.585 1.640 ;
  FOREIGN memory_cell -0.585 -1.640 ;
  SIZE 72.945 BY 28.735 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 14.575 1.000 14.975 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 13.075 1.000 13.475 ;
    END
  END vss
  PIN bus
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 16.675 1.000 17.075 ;
    END
  END bus
  PIN hold
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 17.375 1.000 17.775 ;
    END
  END hold
  PIN cmp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 18.075 1.000 18.475 ;
    END
  END cmp
  PIN bp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 9.575 1.000 9.975 ;
    END
  END bp
  PIN ap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 15.975 1.000 16.375 ;
    END
  END ap
  PIN an
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 15.275 1.000 15.675 ;
    END
  END an
  PIN nc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 10.975 1.000 11.375 ;
    END
  END nc
  PIN f_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 18.775 1.000 19.175 ;
    END
  END f_n
  PIN b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 19.475 1.000 19.875 ;
    END
  END b_n
  PIN h_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 20.175 1.000 20.575 ;
    END
  END h_n
  PIN c_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 20.875 1.000 21.275 ;
    END
  END c_n
  OBS
    LAYER li1 ;
      RECT -0.460 -1.460 17.820 -1.170 ;
      RECT -0.460 -1.170 -0.170 7.585 ;
      RECT -0.460 7.585 17.820 7.875 ;
      RECT 2.185 0.970 2.355 3.000 ;
      RECT 2.965 0.470 3.135 0.800 ;
      RECT 2.965 0.970 3.135 3.000 ;
      RECT 6.595 0.970 6.765 1.980 ;
      RECT 7.025 0.470 7.195 0.800 ;
      RECT 7.025 0.970 7.195 1.980 ;
      RECT 11.005 0.985 11.175 2.335 ;
      RECT 12.285 0.470 12.455 0.800 ;
      RECT 12.285 0.985 12.455 2.335 ;
      RECT 14.425 0.970 14.595 1.300 ;
      RECT 16.005 0.470 16.175 0.800 ;
      RECT 16.005 0.970 16.175 1.300 ;
      RECT 17.530 -1.170 17.820 7.585 ;
      RECT 19.320 -1.460 56.040 -1.170 ;
      RECT 19.320 -1.170 19.610 7.585 ;
      RECT 19.320 7.585 56.040 7.875 ;
      RECT 22.020 1.090 22.190 4.820 ;
      RECT 23.300 0.470 23.470 0.800 ;
      RECT 23.300 1.090 23.470 4.820 ;
      RECT 24.580 1.090 24.750 4.820 ;
      RECT 26.830 0.970 27.000 1.980 ;
      RECT 27.460 0.470 27.630 0.800 ;
      RECT 27.460 0.970 27.630 1.980 ;
      RECT 29.710 0.970 29.880 1.980 ;
      RECT 30.340 0.470 30.510 0.800 ;
      RECT 30.340 0.970 30.510 1.980 ;
      RECT 32.590 0.970 32.760 1.980 ;
      RECT 33.220 0.470 33.390 0.800 ;
      RECT 33.220 0.970 33.390 1.980 ;
      RECT 36.555 1.090 36.725 4.820 ;
      RECT 37.335 0.470 37.505 0.800 ;
      RECT 37.335 1.090 37.505 4.820 ;
      RECT 41.370 1.100 41.540 3.810 ;
      RECT 42.150 0.470 42.320 0.800 ;
      RECT 42.150 1.100 42.320 3.810 ;
      RECT 44.400 1.040 44.570 1.710 ;
      RECT 45.030 0.470 45.200 0.800 ;
      RECT 45.030 1.040 45.200 1.710 ;
      RECT 47.280 1.090 47.450 1.420 ;
      RECT 48.410 0.470 48.580 0.800 ;
      RECT 48.410 1.090 48.580 1.420 ;
      RECT 50.660 0.970 50.830 3.000 ;
      RECT 51.290 0.470 51.460 0.800 ;
      RECT 51.290 0.970 51.460 3.000 ;
      RECT 53.540 1.080 53.710 5.830 ;
      RECT 54.170 0.470 54.340 0.800 ;
      RECT 54.170 1.080 54.340 5.830 ;
      RECT 55.750 -1.170 56.040 7.585 ;
    LAYER met1 ;
      RECT -0.460 -1.460 17.820 -1.170 ;
      RECT -0.460 -1.170 -0.170 7.585 ;
      RECT -0.460 7.585 17.820 7.875 ;
      RECT 0.200 7.445 0.600 7.585 ;
      RECT 0.200 7.875 0.600 8.045 ;
      RECT 2.140 0.005 2.400 3.030 ;
      RECT 2.920 0.475 3.180 0.795 ;
      RECT 2.920 0.940 3.180 3.440 ;
      RECT 6.550 0.005 6.810 1.980 ;
      RECT 6.980 0.475 7.240 0.795 ;
      RECT 6.980 0.970 7.240 2.430 ;
      RECT 10.960 0.005 11.220 2.345 ;
      RECT 12.240 0.475 12.500 0.795 ;
      RECT 12.240 0.975 12.500 2.865 ;
      RECT 14.380 0.005 14.640 1.280 ;
      RECT 15.960 0.475 16.220 0.795 ;
      RECT 15.960 0.990 16.220 1.800 ;
      RECT 17.530 -1.170 17.820 7.585 ;
      RECT 19.320 -1.460 56.040 -1.170 ;
      RECT 19.320 -1.170 19.610 7.585 ;
      RECT 19.320 7.585 56.040 7.875 ;
      RECT 19.980 7.445 20.380 7.585 ;
      RECT 19.980 7.875 20.380 8.045 ;
      RECT 21.975 0.005 22.235 4.720 ;
      RECT 23.255 0.475 23.515 0.795 ;
      RECT 23.255 1.190 23.515 5.410 ;
      RECT 24.535 0.005 24.795 4.720 ;
      RECT 26.785 0.005 27.045 1.980 ;
      RECT 27.415 0.475 27.675 0.795 ;
      RECT 27.415 0.970 27.675 2.430 ;
      RECT 29.665 0.005 29.925 1.980 ;
      RECT 30.295 0.475 30.555 0.795 ;
      RECT 30.295 0.970 30.555 2.430 ;
      RECT 32.545 0.005 32.805 1.980 ;
      RECT 33.175 0.475 33.435 0.795 ;
      RECT 33.175 0.970 33.435 2.430 ;
      RECT 36.510 0.005 36.770 4.720 ;
      RECT 37.290 0.475 37.550 0.795 ;
      RECT 37.290 1.190 37.550 5.410 ;
      RECT 41.325 0.005 41.585 3.860 ;
      RECT 42.105 0.475 42.365 0.795 ;
      RECT 42.105 1.050 42.365 4.410 ;
      RECT 44.355 0.005 44.615 1.700 ;
      RECT 44.985 0.475 45.245 0.795 ;
      RECT 44.985 1.050 45.245 2.250 ;
      RECT 47.235 0.005 47.495 1.400 ;
      RECT 48.365 0.475 48.625 0.795 ;
      RECT 48.365 1.110 48.625 2.010 ;
      RECT 50.615 0.005 50.875 3.030 ;
      RECT 51.245 0.475 51.505 0.795 ;
      RECT 51.245 0.940 51.505 3.440 ;
      RECT 53.495 0.005 53.755 5.760 ;
      RECT 54.125 0.475 54.385 0.795 ;
      RECT 54.125 1.150 54.385 6.410 ;
      RECT 55.750 -1.170 56.040 7.585 ;
    LAYER met2 ;
      RECT 0.200 7.445 0.600 8.045 ;
      RECT 1.450 -0.270 1.850 0.000 ;
      RECT 1.450 0.000 2.860 0.330 ;
      RECT 2.285 0.470 3.870 0.800 ;
      RECT 2.285 3.115 3.210 3.445 ;
      RECT 2.550 3.445 2.950 3.715 ;
      RECT 3.470 0.800 3.870 1.070 ;
      RECT 4.370 -0.270 4.770 0.000 ;
      RECT 4.370 0.000 7.270 0.330 ;
      RECT 6.520 0.470 9.770 0.800 ;
      RECT 6.520 2.105 7.270 2.435 ;
      RECT 6.870 2.435 7.270 2.705 ;
      RECT 9.370 0.800 9.770 1.070 ;
      RECT 10.270 -0.270 10.670 0.000 ;
      RECT 10.270 0.000 11.680 0.330 ;
      RECT 11.355 0.470 13.190 0.800 ;
      RECT 11.355 2.540 12.530 2.870 ;
      RECT 11.745 2.870 12.145 3.140 ;
      RECT 12.790 0.800 13.190 1.070 ;
      RECT 13.690 -0.270 14.090 0.000 ;
      RECT 13.690 0.000 15.100 0.330 ;
      RECT 14.925 0.470 16.910 0.800 ;
      RECT 14.925 1.475 16.250 1.805 ;
      RECT 15.390 1.805 15.790 2.075 ;
      RECT 16.510 0.800 16.910 1.070 ;
      RECT 19.980 7.445 20.380 8.045 ;
      RECT 21.230 -0.270 21.630 0.000 ;
      RECT 21.230 0.000 24.825 0.330 ;
      RECT 23.010 0.470 25.540 0.800 ;
      RECT 23.010 5.085 23.760 5.415 ;
      RECT 23.185 5.415 23.585 5.685 ;
      RECT 25.140 0.800 25.540 1.070 ;
      RECT 26.040 -0.270 26.440 0.000 ;
      RECT 26.040 0.000 27.505 0.330 ;
      RECT 26.855 0.470 28.420 0.800 ;
      RECT 26.855 2.105 27.705 2.435 ;
      RECT 27.080 2.435 27.480 2.705 ;
      RECT 28.020 0.800 28.420 1.070 ;
      RECT 28.920 -0.270 29.320 0.000 ;
      RECT 28.920 0.000 30.385 0.330 ;
      RECT 29.735 0.470 31.300 0.800 ;
      RECT 29.735 2.105 30.585 2.435 ;
      RECT 29.960 2.435 30.360 2.705 ;
      RECT 30.900 0.800 31.300 1.070 ;
      RECT 31.800 -0.270 32.200 0.000 ;
      RECT 31.800 0.000 33.265 0.330 ;
      RECT 32.615 0.470 34.180 0.800 ;
      RECT 32.615 2.105 33.465 2.435 ;
      RECT 32.840 2.435 33.240 2.705 ;
      RECT 33.780 0.800 34.180 1.070 ;
      RECT 34.680 -0.270 35.080 0.000 ;
      RECT 34.680 0.000 37.230 0.330 ;
      RECT 36.655 0.470 40.080 0.800 ;
      RECT 36.655 5.085 37.580 5.415 ;
      RECT 37.180 5.415 37.580 5.685 ;
      RECT 39.680 0.800 40.080 1.070 ;
      RECT 40.580 -0.270 40.980 0.000 ;
      RECT 40.580 0.000 42.045 0.330 ;
      RECT 41.470 0.470 43.110 0.800 ;
      RECT 41.470 4.085 42.395 4.415 ;
      RECT 41.730 4.415 42.130 4.685 ;
      RECT 42.710 0.800 43.110 1.070 ;
      RECT 43.610 -0.270 44.010 0.000 ;
      RECT 43.610 0.000 45.075 0.330 ;
      RECT 44.425 0.470 45.990 0.800 ;
      RECT 44.425 1.925 45.275 2.255 ;
      RECT 44.650 2.255 45.050 2.525 ;
      RECT 45.590 0.800 45.990 1.070 ;
      RECT 46.490 -0.270 46.890 0.000 ;
      RECT 46.490 0.000 47.955 0.330 ;
      RECT 47.555 0.470 49.370 0.800 ;
      RECT 47.555 1.685 48.655 2.015 ;
      RECT 47.905 2.015 48.305 2.285 ;
      RECT 48.970 0.800 49.370 1.070 ;
      RECT 49.870 -0.270 50.270 0.000 ;
      RECT 49.870 0.000 51.335 0.330 ;
      RECT 50.685 0.470 52.250 0.800 ;
      RECT 50.685 3.115 51.535 3.445 ;
      RECT 50.910 3.445 51.310 3.715 ;
      RECT 51.850 0.800 52.250 1.070 ;
      RECT 52.750 -0.270 53.150 0.000 ;
      RECT 52.750 0.000 54.215 0.330 ;
      RECT 53.565 0.470 55.130 0.800 ;
      RECT 53.565 6.085 54.415 6.415 ;
      RECT 53.790 6.415 54.190 6.685 ;
      RECT 54.730 0.800 55.130 1.070 ;
    LAYER met3 ;
      RECT 0.100 13.075 0.700 13.475 ;
      RECT 0.200 7.445 0.600 13.075 ;
      RECT 1.350 13.075 1.950 13.475 ;
      RECT 1.450 -0.270 1.850 13.075 ;
      RECT 2.450 11.675 3.050 12.075 ;
      RECT 2.550 3.115 2.950 11.675 ;
      RECT 3.370 15.275 3.970 15.675 ;
      RECT 3.470 0.470 3.870 15.275 ;
      RECT 4.270 11.675 4.870 12.075 ;
      RECT 4.370 -0.270 4.770 11.675 ;
      RECT 6.770 13.875 7.370 14.275 ;
      RECT 6.870 2.105 7.270 13.875 ;
      RECT 9.270 10.975 9.870 11.375 ;
      RECT 9.370 0.470 9.770 10.975 ;
      RECT 10.170 13.075 10.770 13.475 ;
      RECT 10.270 -0.270 10.670 13.075 ;
      RECT 11.645 12.375 12.245 12.775 ;
      RECT 11.745 2.540 12.145 12.375 ;
      RECT 12.690 13.875 13.290 14.275 ;
      RECT 12.790 0.470 13.190 13.875 ;
      RECT 13.590 13.075 14.190 13.475 ;
      RECT 13.690 -0.270 14.090 13.075 ;
      RECT 15.290 10.275 15.890 10.675 ;
      RECT 15.390 1.475 15.790 10.275 ;
      RECT 16.410 10.975 17.010 11.375 ;
      RECT 16.510 0.470 16.910 10.975 ;
      RECT 19.880 14.575 20.480 14.975 ;
      RECT 19.980 7.445 20.380 14.575 ;
      RECT 21.130 14.575 21.730 14.975 ;
      RECT 21.230 -0.270 21.630 14.575 ;
      RECT 23.085 12.375 23.685 12.775 ;
      RECT 23.185 5.085 23.585 12.375 ;
      RECT 25.040 9.575 25.640 9.975 ;
      RECT 25.140 0.470 25.540 9.575 ;
      RECT 25.940 16.675 26.540 17.075 ;
      RECT 26.040 -0.270 26.440 16.675 ;
      RECT 26.980 12.375 27.580 12.775 ;
      RECT 27.080 2.105 27.480 12.375 ;
      RECT 27.920 19.475 28.520 19.875 ;
      RECT 28.020 0.470 28.420 19.475 ;
      RECT 28.820 17.375 29.420 17.775 ;
      RECT 28.920 -0.270 29.320 17.375 ;
      RECT 29.860 12.375 30.460 12.775 ;
      RECT 29.960 2.105 30.360 12.375 ;
      RECT 30.800 20.175 31.400 20.575 ;
      RECT 30.900 0.470 31.300 20.175 ;
      RECT 31.700 18.075 32.300 18.475 ;
      RECT 31.800 -0.270 32.200 18.075 ;
      RECT 32.740 12.375 33.340 12.775 ;
      RECT 32.840 2.105 33.240 12.375 ;
      RECT 33.680 20.875 34.280 21.275 ;
      RECT 33.780 0.470 34.180 20.875 ;
      RECT 34.580 8.875 35.180 9.275 ;
      RECT 34.680 -0.270 35.080 8.875 ;
      RECT 37.080 13.875 37.680 14.275 ;
      RECT 37.180 5.085 37.580 13.875 ;
      RECT 39.580 10.275 40.180 10.675 ;
      RECT 39.680 0.470 40.080 10.275 ;
      RECT 40.480 14.575 41.080 14.975 ;
      RECT 40.580 -0.270 40.980 14.575 ;
      RECT 41.630 8.875 42.230 9.275 ;
      RECT 41.730 4.085 42.130 8.875 ;
      RECT 42.610 15.975 43.210 16.375 ;
      RECT 42.710 0.470 43.110 15.975 ;
      RECT 43.510 8.875 44.110 9.275 ;
      RECT 43.610 -0.270 44.010 8.875 ;
      RECT 44.550 17.375 45.150 17.775 ;
      RECT 44.650 1.925 45.050 17.375 ;
      RECT 45.490 18.775 46.090 19.175 ;
      RECT 45.590 0.470 45.990 18.775 ;
      RECT 46.390 14.575 46.990 14.975 ;
      RECT 46.490 -0.270 46.890 14.575 ;
      RECT 47.805 10.275 48.405 10.675 ;
      RECT 47.905 1.685 48.305 10.275 ;
      RECT 48.870 10.275 49.470 10.675 ;
      RECT 48.970 0.470 49.370 10.275 ;
      RECT 49.770 8.875 50.370 9.275 ;
      RECT 49.870 -0.270 50.270 8.875 ;
      RECT 50.810 10.275 51.410 10.675 ;
      RECT 50.910 3.115 51.310 10.275 ;
      RECT 51.750 18.775 52.350 19.175 ;
      RECT 51.850 0.470 52.250 18.775 ;
      RECT 52.650 17.375 53.250 17.775 ;
      RECT 52.750 -0.270 53.150 17.375 ;
      RECT 53.690 11.675 54.290 12.075 ;
      RECT 53.790 6.085 54.190 11.675 ;
      RECT 54.630 18.775 55.230 19.175 ;
      RECT 54.730 0.470 55.130 18.775 ;
      RECT 58.040 13.735 72.360 27.095 ;
      RECT 71.760 13.075 72.360 13.735 ;
    LAYER met4 ;
      RECT 0.000 13.875 71.260 14.275 ;
      RECT 1.000 9.575 25.640 9.975 ;
      RECT 1.000 10.975 17.010 11.375 ;
      RECT 1.000 13.075 72.360 13.475 ;
      RECT 1.000 14.575 46.990 14.975 ;
      RECT 1.000 15.275 3.970 15.675 ;
      RECT 1.000 15.975 43.210 16.375 ;
      RECT 1.000 16.675 26.540 17.075 ;
      RECT 1.000 17.375 53.250 17.775 ;
      RECT 1.000 18.075 32.300 18.475 ;
      RECT 1.000 18.775 55.230 19.175 ;
      RECT 1.000 19.475 28.520 19.875 ;
      RECT 1.000 20.175 31.400 20.575 ;
      RECT 1.000 20.875 34.280 21.275 ;
      RECT 2.450 11.675 54.290 12.075 ;
      RECT 11.645 12.375 33.340 12.775 ;
      RECT 15.290 10.275 51.410 10.675 ;
      RECT 34.580 8.875 50.370 9.275 ;
      RECT 58.180 14.275 71.260 26.955 ;
  END
END memory_cell

END LIBRARY
