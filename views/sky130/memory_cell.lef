# memory_cell: written by slicetile from its generator
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO memory_cell
  CLASS BLOCK ;
  ORIGIN 0.585 1.640 ;
  FOREIGN memory_cell -0.585 -1.640 ;
  SIZE 65.225 BY 26.335 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 12.175 1.000 12.575 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 10.675 1.000 11.075 ;
    END
  END vss
  PIN bus
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 16.375 1.000 16.775 ;
    END
  END bus
  PIN hold
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 17.075 1.000 17.475 ;
    END
  END hold
  PIN cmp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 17.775 1.000 18.175 ;
    END
  END cmp
  PIN bp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 12.875 1.000 13.275 ;
    END
  END bp
  PIN ap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 15.675 1.000 16.075 ;
    END
  END ap
  PIN an
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 14.975 1.000 15.375 ;
    END
  END an
  PIN nc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 13.575 1.000 13.975 ;
    END
  END nc
  PIN pc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 14.275 1.000 14.675 ;
    END
  END pc
  PIN w_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 18.475 1.000 18.875 ;
    END
  END w_n
  PIN f_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 19.175 1.000 19.575 ;
    END
  END f_n
  PIN b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 19.875 1.000 20.275 ;
    END
  END b_n
  PIN h_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 20.575 1.000 20.975 ;
    END
  END h_n
  PIN c_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 21.275 1.000 21.675 ;
    END
  END c_n
  OBS
    LAYER li1 ;
      RECT -0.460 -1.460 11.120 -1.170 ;
      RECT -0.460 -1.170 -0.170 6.585 ;
      RECT -0.460 6.585 11.120 6.875 ;
      RECT 2.185 0.970 2.355 1.980 ;
      RECT 2.965 0.470 3.135 0.800 ;
      RECT 2.965 0.970 3.135 1.980 ;
      RECT 5.105 0.970 5.275 1.980 ;
      RECT 5.885 0.470 6.055 0.800 ;
      RECT 5.885 0.970 6.055 1.980 ;
      RECT 8.025 0.970 8.195 1.980 ;
      RECT 9.305 0.470 9.475 0.800 ;
      RECT 9.305 0.970 9.475 1.980 ;
      RECT 10.830 -1.170 11.120 6.585 ;
      RECT 12.620 -1.460 48.320 -1.170 ;
      RECT 12.620 -1.170 12.910 6.585 ;
      RECT 12.620 6.585 48.320 6.875 ;
      RECT 15.320 0.970 15.490 3.000 ;
      RECT 17.600 0.470 17.770 0.800 ;
      RECT 17.600 0.970 17.770 3.000 ;
      RECT 19.880 0.970 20.050 3.000 ;
      RECT 22.130 0.970 22.300 1.980 ;
      RECT 22.760 0.470 22.930 0.800 ;
      RECT 22.760 0.970 22.930 1.980 ;
      RECT 25.010 0.970 25.180 1.980 ;
      RECT 25.640 0.470 25.810 0.800 ;
      RECT 25.640 0.970 25.810 1.980 ;
      RECT 27.890 0.970 28.060 1.980 ;
      RECT 28.520 0.470 28.690 0.800 ;
      RECT 28.520 0.970 28.690 1.980 ;
      RECT 30.770 1.090 30.940 4.820 ;
      RECT 31.400 0.470 31.570 0.800 ;
      RECT 31.400 1.090 31.570 4.820 ;
      RECT 33.650 1.090 33.820 4.820 ;
      RECT 34.280 0.470 34.450 0.800 ;
      RECT 34.280 1.090 34.450 4.820 ;
      RECT 36.530 1.000 36.700 1.330 ;
      RECT 37.160 0.470 37.330 0.800 ;
      RECT 37.160 1.000 37.330 1.330 ;
      RECT 39.410 1.000 39.580 1.330 ;
      RECT 40.040 0.470 40.210 0.800 ;
      RECT 40.040 1.000 40.210 1.330 ;
      RECT 42.290 1.000 42.460 1.330 ;
      RECT 42.920 0.470 43.090 0.800 ;
      RECT 42.920 1.000 43.090 1.330 ;
      RECT 45.170 1.090 45.340 1.420 ;
      RECT 46.450 0.470 46.620 0.800 ;
      RECT 46.450 1.090 46.620 1.420 ;
      RECT 48.030 -1.170 48.320 6.585 ;
    LAYER met1 ;
      RECT -0.460 -1.460 11.120 -1.170 ;
      RECT -0.460 -1.170 -0.170 6.585 ;
      RECT -0.460 6.585 11.120 6.875 ;
      RECT 0.200 6.445 0.600 6.585 ;
      RECT 0.200 6.875 0.600 7.045 ;
      RECT 2.140 0.005 2.400 1.980 ;
      RECT 2.920 0.475 3.180 0.795 ;
      RECT 2.920 0.970 3.180 2.430 ;
      RECT 5.060 0.005 5.320 1.980 ;
      RECT 5.840 0.475 6.100 0.795 ;
      RECT 5.840 0.970 6.100 2.430 ;
      RECT 7.980 0.005 8.240 1.980 ;
      RECT 9.260 0.475 9.520 0.795 ;
      RECT 9.260 0.970 9.520 2.430 ;
      RECT 10.830 -1.170 11.120 6.585 ;
      RECT 12.620 -1.460 48.320 -1.170 ;
      RECT 12.620 -1.170 12.910 6.585 ;
      RECT 12.620 6.585 48.320 6.875 ;
      RECT 13.280 6.445 13.680 6.585 ;
      RECT 13.280 6.875 13.680 7.045 ;
      RECT 15.275 0.005 15.535 3.030 ;
      RECT 17.555 0.475 17.815 0.795 ;
      RECT 17.555 0.940 17.815 3.440 ;
      RECT 19.835 0.005 20.095 3.030 ;
      RECT 22.085 0.005 22.345 1.980 ;
      RECT 22.715 0.475 22.975 0.795 ;
      RECT 22.715 0.970 22.975 2.430 ;
      RECT 24.965 0.005 25.225 1.980 ;
      RECT 25.595 0.475 25.855 0.795 ;
      RECT 25.595 0.970 25.855 2.430 ;
      RECT 27.845 0.005 28.105 1.980 ;
      RECT 28.475 0.475 28.735 0.795 ;
      RECT 28.475 0.970 28.735 2.430 ;
      RECT 30.725 0.005 30.985 4.720 ;
      RECT 31.355 0.475 31.615 0.795 ;
      RECT 31.355 1.190 31.615 5.410 ;
      RECT 33.605 0.005 33.865 4.720 ;
      RECT 34.235 0.475 34.495 0.795 ;
      RECT 34.235 1.190 34.495 5.410 ;
      RECT 36.485 0.005 36.745 1.310 ;
      RECT 37.115 0.475 37.375 0.795 ;
      RECT 37.115 1.020 37.375 1.830 ;
      RECT 39.365 0.005 39.625 1.310 ;
      RECT 39.995 0.475 40.255 0.795 ;
      RECT 39.995 1.020 40.255 1.830 ;
      RECT 42.245 0.005 42.505 1.310 ;
      RECT 42.875 0.475 43.135 0.795 ;
      RECT 42.875 1.020 43.135 1.830 ;
      RECT 45.125 0.005 45.385 1.400 ;
      RECT 46.405 0.475 46.665 0.795 ;
      RECT 46.405 1.110 46.665 2.010 ;
      RECT 48.030 -1.170 48.320 6.585 ;
    LAYER met2 ;
      RECT 0.200 6.445 0.600 7.045 ;
      RECT 1.450 -0.270 1.850 0.000 ;
      RECT 1.450 0.000 2.860 0.330 ;
      RECT 2.285 0.470 3.870 0.800 ;
      RECT 2.285 2.105 3.210 2.435 ;
      RECT 2.545 2.435 2.945 2.705 ;
      RECT 3.470 0.800 3.870 1.070 ;
      RECT 4.370 -0.270 4.770 0.000 ;
      RECT 4.370 0.000 5.780 0.330 ;
      RECT 5.205 0.470 6.790 0.800 ;
      RECT 5.205 2.105 6.130 2.435 ;
      RECT 5.470 2.435 5.870 2.705 ;
      RECT 6.390 0.800 6.790 1.070 ;
      RECT 7.290 -0.270 7.690 0.000 ;
      RECT 7.290 0.000 8.700 0.330 ;
      RECT 8.375 0.470 10.210 0.800 ;
      RECT 8.375 2.105 9.550 2.435 ;
      RECT 8.765 2.435 9.165 2.705 ;
      RECT 9.810 0.800 10.210 1.070 ;
      RECT 13.280 6.445 13.680 7.045 ;
      RECT 14.530 -0.270 14.930 0.000 ;
      RECT 14.530 0.000 20.125 0.330 ;
      RECT 17.310 0.470 20.840 0.800 ;
      RECT 17.310 3.115 18.060 3.445 ;
      RECT 17.485 3.445 17.885 3.715 ;
      RECT 20.440 0.800 20.840 1.070 ;
      RECT 21.340 -0.270 21.740 0.000 ;
      RECT 21.340 0.000 22.805 0.330 ;
      RECT 22.155 0.470 23.720 0.800 ;
      RECT 22.155 2.105 23.005 2.435 ;
      RECT 22.380 2.435 22.780 2.705 ;
      RECT 23.320 0.800 23.720 1.070 ;
      RECT 24.220 -0.270 24.620 0.000 ;
      RECT 24.220 0.000 25.685 0.330 ;
      RECT 25.035 0.470 26.600 0.800 ;
      RECT 25.035 2.105 25.885 2.435 ;
      RECT 25.260 2.435 25.660 2.705 ;
      RECT 26.200 0.800 26.600 1.070 ;
      RECT 27.100 -0.270 27.500 0.000 ;
      RECT 27.100 0.000 28.565 0.330 ;
      RECT 27.915 0.470 29.480 0.800 ;
      RECT 27.915 2.105 28.765 2.435 ;
      RECT 28.140 2.435 28.540 2.705 ;
      RECT 29.080 0.800 29.480 1.070 ;
      RECT 29.980 -0.270 30.380 0.000 ;
      RECT 29.980 0.000 31.445 0.330 ;
      RECT 30.795 0.470 32.360 0.800 ;
      RECT 30.795 5.085 31.645 5.415 ;
      RECT 31.020 5.415 31.420 5.685 ;
      RECT 31.960 0.800 32.360 1.070 ;
      RECT 32.860 -0.270 33.260 0.000 ;
      RECT 32.860 0.000 34.325 0.330 ;
      RECT 33.675 0.470 35.240 0.800 ;
      RECT 33.675 5.085 34.525 5.415 ;
      RECT 33.900 5.415 34.300 5.685 ;
      RECT 34.840 0.800 35.240 1.070 ;
      RECT 35.740 -0.270 36.140 0.000 ;
      RECT 35.740 0.000 37.205 0.330 ;
      RECT 36.555 0.470 38.120 0.800 ;
      RECT 36.555 1.505 37.405 1.835 ;
      RECT 36.780 1.835 37.180 2.105 ;
      RECT 37.720 0.800 38.120 1.070 ;
      RECT 38.620 -0.270 39.020 0.000 ;
      RECT 38.620 0.000 40.085 0.330 ;
      RECT 39.435 0.470 41.000 0.800 ;
      RECT 39.435 1.505 40.285 1.835 ;
      RECT 39.660 1.835 40.060 2.105 ;
      RECT 40.600 0.800 41.000 1.070 ;
      RECT 41.500 -0.270 41.900 0.000 ;
      RECT 41.500 0.000 42.965 0.330 ;
      RECT 42.315 0.470 43.880 0.800 ;
      RECT 42.315 1.505 43.165 1.835 ;
      RECT 42.540 1.835 42.940 2.105 ;
      RECT 43.480 0.800 43.880 1.070 ;
      RECT 44.380 -0.270 44.780 0.000 ;
      RECT 44.380 0.000 45.845 0.330 ;
      RECT 45.520 0.470 47.410 0.800 ;
      RECT 45.520 1.685 46.695 2.015 ;
      RECT 45.910 2.015 46.310 2.285 ;
      RECT 47.010 0.800 47.410 1.070 ;
    LAYER met3 ;
      RECT 0.100 10.675 0.700 11.075 ;
      RECT 0.200 6.445 0.600 10.675 ;
      RECT 1.350 10.675 1.950 11.075 ;
      RECT 1.450 -0.270 1.850 10.675 ;
      RECT 2.445 9.275 3.045 9.675 ;
      RECT 2.545 2.105 2.945 9.275 ;
      RECT 3.370 14.975 3.970 15.375 ;
      RECT 3.470 0.470 3.870 14.975 ;
      RECT 4.270 9.275 4.870 9.675 ;
      RECT 4.370 -0.270 4.770 9.275 ;
      RECT 5.370 11.475 5.970 11.875 ;
      RECT 5.470 2.105 5.870 11.475 ;
      RECT 6.290 13.575 6.890 13.975 ;
      RECT 6.390 0.470 6.790 13.575 ;
      RECT 7.190 10.675 7.790 11.075 ;
      RECT 7.290 -0.270 7.690 10.675 ;
      RECT 8.665 9.975 9.265 10.375 ;
      RECT 8.765 2.105 9.165 9.975 ;
      RECT 9.710 11.475 10.310 11.875 ;
      RECT 9.810 0.470 10.210 11.475 ;
      RECT 13.180 12.175 13.780 12.575 ;
      RECT 13.280 6.445 13.680 12.175 ;
      RECT 14.430 12.175 15.030 12.575 ;
      RECT 14.530 -0.270 14.930 12.175 ;
      RECT 17.385 9.975 17.985 10.375 ;
      RECT 17.485 3.115 17.885 9.975 ;
      RECT 20.340 12.875 20.940 13.275 ;
      RECT 20.440 0.470 20.840 12.875 ;
      RECT 21.240 16.375 21.840 16.775 ;
      RECT 21.340 -0.270 21.740 16.375 ;
      RECT 22.280 9.975 22.880 10.375 ;
      RECT 22.380 2.105 22.780 9.975 ;
      RECT 23.220 19.875 23.820 20.275 ;
      RECT 23.320 0.470 23.720 19.875 ;
      RECT 24.120 17.075 24.720 17.475 ;
      RECT 24.220 -0.270 24.620 17.075 ;
      RECT 25.160 9.975 25.760 10.375 ;
      RECT 25.260 2.105 25.660 9.975 ;
      RECT 26.100 20.575 26.700 20.975 ;
      RECT 26.200 0.470 26.600 20.575 ;
      RECT 27.000 17.775 27.600 18.175 ;
      RECT 27.100 -0.270 27.500 17.775 ;
      RECT 28.040 9.975 28.640 10.375 ;
      RECT 28.140 2.105 28.540 9.975 ;
      RECT 28.980 21.275 29.580 21.675 ;
      RECT 29.080 0.470 29.480 21.275 ;
      RECT 29.880 7.875 30.480 8.275 ;
      RECT 29.980 -0.270 30.380 7.875 ;
      RECT 30.920 11.475 31.520 11.875 ;
      RECT 31.020 5.085 31.420 11.475 ;
      RECT 31.860 8.575 32.460 8.975 ;
      RECT 31.960 0.470 32.360 8.575 ;
      RECT 32.760 12.175 33.360 12.575 ;
      RECT 32.860 -0.270 33.260 12.175 ;
      RECT 33.800 7.875 34.400 8.275 ;
      RECT 33.900 5.085 34.300 7.875 ;
      RECT 34.740 15.675 35.340 16.075 ;
      RECT 34.840 0.470 35.240 15.675 ;
      RECT 35.640 17.075 36.240 17.475 ;
      RECT 35.740 -0.270 36.140 17.075 ;
      RECT 36.680 9.275 37.280 9.675 ;
      RECT 36.780 1.505 37.180 9.275 ;
      RECT 37.620 19.175 38.220 19.575 ;
      RECT 37.720 0.470 38.120 19.175 ;
      RECT 38.520 14.275 39.120 14.675 ;
      RECT 38.620 -0.270 39.020 14.275 ;
      RECT 39.560 8.575 40.160 8.975 ;
      RECT 39.660 1.505 40.060 8.575 ;
      RECT 40.500 18.475 41.100 18.875 ;
      RECT 40.600 0.470 41.000 18.475 ;
      RECT 41.400 12.175 42.000 12.575 ;
      RECT 41.500 -0.270 41.900 12.175 ;
      RECT 42.440 8.575 43.040 8.975 ;
      RECT 42.540 1.505 42.940 8.575 ;
      RECT 43.380 19.175 43.980 19.575 ;
      RECT 43.480 0.470 43.880 19.175 ;
      RECT 44.280 12.175 44.880 12.575 ;
      RECT 44.380 -0.270 44.780 12.175 ;
      RECT 45.810 12.175 46.410 12.575 ;
      RECT 45.910 1.685 46.310 12.175 ;
      RECT 46.910 8.575 47.510 8.975 ;
      RECT 47.010 0.470 47.410 8.575 ;
      RECT 50.320 11.335 64.640 24.695 ;
      RECT 64.040 10.675 64.640 11.335 ;
    LAYER met4 ;
      RECT 0.000 11.475 63.540 11.875 ;
      RECT 1.000 10.675 64.640 11.075 ;
      RECT 1.000 12.175 46.410 12.575 ;
      RECT 1.000 12.875 20.940 13.275 ;
      RECT 1.000 13.575 6.890 13.975 ;
      RECT 1.000 14.275 39.120 14.675 ;
      RECT 1.000 14.975 3.970 15.375 ;
      RECT 1.000 15.675 35.340 16.075 ;
      RECT 1.000 16.375 21.840 16.775 ;
      RECT 1.000 17.075 36.240 17.475 ;
      RECT 1.000 17.775 27.600 18.175 ;
      RECT 1.000 18.475 41.100 18.875 ;
      RECT 1.000 19.175 43.980 19.575 ;
      RECT 1.000 19.875 23.820 20.275 ;
      RECT 1.000 20.575 26.700 20.975 ;
      RECT 1.000 21.275 29.580 21.675 ;
      RECT 2.445 9.275 37.280 9.675 ;
      RECT 8.665 9.975 28.640 10.375 ;
      RECT 29.880 7.875 34.400 8.275 ;
      RECT 31.860 8.575 47.510 8.975 ;
      RECT 50.460 11.875 63.540 24.555 ;
  END
END memory_cell

END LIBRARY
