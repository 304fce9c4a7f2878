# memory_cell: written by slicetile from its generator
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO memory_cell
  CLASS BLOCK ;
  ORIGIN 0.585 1.640 ;
  FOREIGN memory_cell -0.585 -1.640 ;
  SIZE 58.965 BY 21.245 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 19.205 1.000 19.605 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 5.905 1.000 6.305 ;
    END
  END vss
  PIN bus
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 10.105 1.000 10.505 ;
    END
  END bus
  PIN hold
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 10.805 1.000 11.205 ;
    END
  END hold
  PIN cmp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 11.505 1.000 11.905 ;
    END
  END cmp
  PIN bp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 12.205 1.000 12.605 ;
    END
  END bp
  PIN ap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 12.905 1.000 13.305 ;
    END
  END ap
  PIN an
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 13.605 1.000 14.005 ;
    END
  END an
  PIN nc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 14.305 1.000 14.705 ;
    END
  END nc
  PIN pc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 15.005 1.000 15.405 ;
    END
  END pc
  PIN w_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 15.705 1.000 16.105 ;
    END
  END w_n
  PIN f_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 16.405 1.000 16.805 ;
    END
  END f_n
  PIN b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 17.105 1.000 17.505 ;
    END
  END b_n
  PIN h_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 17.805 1.000 18.205 ;
    END
  END h_n
  PIN c_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 18.505 1.000 18.905 ;
    END
  END c_n
  OBS
    LAYER li1 ;
      RECT -0.460 -1.460 11.620 -1.170 ;
      RECT -0.460 -1.170 -0.170 4.615 ;
      RECT -0.460 4.615 11.620 4.905 ;
      RECT 2.185 0.970 2.355 1.980 ;
      RECT 3.465 0.470 3.635 0.800 ;
      RECT 3.465 0.970 3.635 1.980 ;
      RECT 5.605 0.970 5.775 1.980 ;
      RECT 6.385 0.470 6.555 0.800 ;
      RECT 6.385 0.970 6.555 1.980 ;
      RECT 8.525 0.970 8.695 1.980 ;
      RECT 9.805 0.470 9.975 0.800 ;
      RECT 9.805 0.970 9.975 1.980 ;
      RECT 11.330 -1.170 11.620 4.615 ;
      RECT 13.120 -1.460 45.290 -1.170 ;
      RECT 13.120 -1.170 13.410 4.615 ;
      RECT 13.120 4.615 45.290 4.905 ;
      RECT 15.820 0.970 15.990 3.000 ;
      RECT 18.100 0.470 18.270 0.800 ;
      RECT 18.100 0.970 18.270 3.000 ;
      RECT 20.380 0.970 20.550 3.000 ;
      RECT 22.630 0.970 22.800 1.980 ;
      RECT 23.260 0.470 23.430 0.800 ;
      RECT 23.260 0.970 23.430 1.980 ;
      RECT 25.510 0.970 25.680 1.980 ;
      RECT 26.140 0.470 26.310 0.800 ;
      RECT 26.140 0.970 26.310 1.980 ;
      RECT 28.390 0.970 28.560 1.980 ;
      RECT 29.020 0.470 29.190 0.800 ;
      RECT 29.020 0.970 29.190 1.980 ;
      RECT 31.270 0.970 31.440 1.980 ;
      RECT 31.900 0.470 32.070 0.800 ;
      RECT 31.900 0.970 32.070 1.980 ;
      RECT 34.150 0.970 34.320 3.000 ;
      RECT 34.780 0.470 34.950 0.800 ;
      RECT 34.780 0.970 34.950 3.000 ;
      RECT 37.030 1.000 37.200 1.330 ;
      RECT 37.660 0.470 37.830 0.800 ;
      RECT 37.660 1.000 37.830 1.330 ;
      RECT 39.910 1.000 40.080 1.330 ;
      RECT 40.540 0.470 40.710 0.800 ;
      RECT 40.540 1.000 40.710 1.330 ;
      RECT 42.790 1.000 42.960 1.330 ;
      RECT 43.420 0.470 43.590 0.800 ;
      RECT 43.420 1.000 43.590 1.330 ;
      RECT 45.000 -1.170 45.290 4.615 ;
    LAYER met1 ;
      RECT -0.460 -1.460 11.620 -1.170 ;
      RECT -0.460 -1.170 -0.170 4.615 ;
      RECT -0.460 4.615 11.620 4.905 ;
      RECT 0.200 4.475 0.600 4.615 ;
      RECT 0.200 4.905 0.600 5.075 ;
      RECT 2.140 0.005 2.400 1.980 ;
      RECT 3.420 0.475 3.680 0.795 ;
      RECT 3.420 0.970 3.680 2.430 ;
      RECT 5.560 0.005 5.820 1.980 ;
      RECT 6.340 0.475 6.600 0.795 ;
      RECT 6.340 0.970 6.600 2.430 ;
      RECT 8.480 0.005 8.740 1.980 ;
      RECT 9.760 0.475 10.020 0.795 ;
      RECT 9.760 0.970 10.020 2.430 ;
      RECT 11.330 -1.170 11.620 4.615 ;
      RECT 13.120 -1.460 45.290 -1.170 ;
      RECT 13.120 -1.170 13.410 4.615 ;
      RECT 13.120 4.615 45.290 4.905 ;
      RECT 13.780 4.475 14.180 4.615 ;
      RECT 13.780 4.905 14.180 5.075 ;
      RECT 15.775 0.005 16.035 3.030 ;
      RECT 18.055 0.475 18.315 0.795 ;
      RECT 18.055 0.940 18.315 3.440 ;
      RECT 20.335 0.005 20.595 3.030 ;
      RECT 22.585 0.005 22.845 1.980 ;
      RECT 23.215 0.475 23.475 0.795 ;
      RECT 23.215 0.970 23.475 2.430 ;
      RECT 25.465 0.005 25.725 1.980 ;
      RECT 26.095 0.475 26.355 0.795 ;
      RECT 26.095 0.970 26.355 2.430 ;
      RECT 28.345 0.005 28.605 1.980 ;
      RECT 28.975 0.475 29.235 0.795 ;
      RECT 28.975 0.970 29.235 2.430 ;
      RECT 31.225 0.005 31.485 1.980 ;
      RECT 31.855 0.475 32.115 0.795 ;
      RECT 31.855 0.970 32.115 2.430 ;
      RECT 34.105 0.005 34.365 3.030 ;
      RECT 34.735 0.475 34.995 0.795 ;
      RECT 34.735 0.940 34.995 3.440 ;
      RECT 36.985 0.005 37.245 1.310 ;
      RECT 37.615 0.475 37.875 0.795 ;
      RECT 37.615 1.020 37.875 1.830 ;
      RECT 39.865 0.005 40.125 1.310 ;
      RECT 40.495 0.475 40.755 0.795 ;
      RECT 40.495 1.020 40.755 1.830 ;
      RECT 42.745 0.005 43.005 1.310 ;
      RECT 43.375 0.475 43.635 0.795 ;
      RECT 43.375 1.020 43.635 1.830 ;
      RECT 45.000 -1.170 45.290 4.615 ;
    LAYER met2 ;
      RECT 0.200 4.475 0.600 5.075 ;
      RECT 1.450 -0.270 1.850 0.000 ;
      RECT 1.450 0.000 2.860 0.330 ;
      RECT 2.535 0.470 4.370 0.800 ;
      RECT 2.535 2.105 3.710 2.435 ;
      RECT 2.920 2.435 3.320 2.705 ;
      RECT 3.970 0.800 4.370 1.070 ;
      RECT 4.870 -0.270 5.270 0.000 ;
      RECT 4.870 0.000 6.280 0.330 ;
      RECT 5.705 0.470 7.290 0.800 ;
      RECT 5.705 2.105 6.630 2.435 ;
      RECT 5.970 2.435 6.370 2.705 ;
      RECT 6.890 0.800 7.290 1.070 ;
      RECT 7.790 -0.270 8.190 0.000 ;
      RECT 7.790 0.000 9.200 0.330 ;
      RECT 8.875 0.470 10.710 0.800 ;
      RECT 8.875 2.105 10.050 2.435 ;
      RECT 9.265 2.435 9.665 2.705 ;
      RECT 10.310 0.800 10.710 1.070 ;
      RECT 13.780 4.475 14.180 5.075 ;
      RECT 15.030 -0.270 15.430 0.000 ;
      RECT 15.030 0.000 20.625 0.330 ;
      RECT 17.810 0.470 21.340 0.800 ;
      RECT 17.810 3.115 18.560 3.445 ;
      RECT 17.985 3.445 18.385 3.715 ;
      RECT 20.940 0.800 21.340 1.070 ;
      RECT 21.840 -0.270 22.240 0.000 ;
      RECT 21.840 0.000 23.305 0.330 ;
      RECT 22.655 0.470 24.220 0.800 ;
      RECT 22.655 2.105 23.505 2.435 ;
      RECT 22.880 2.435 23.280 2.705 ;
      RECT 23.820 0.800 24.220 1.070 ;
      RECT 24.720 -0.270 25.120 0.000 ;
      RECT 24.720 0.000 26.185 0.330 ;
      RECT 25.535 0.470 27.100 0.800 ;
      RECT 25.535 2.105 26.385 2.435 ;
      RECT 25.760 2.435 26.160 2.705 ;
      RECT 26.700 0.800 27.100 1.070 ;
      RECT 27.600 -0.270 28.000 0.000 ;
      RECT 27.600 0.000 29.065 0.330 ;
      RECT 28.415 0.470 29.980 0.800 ;
      RECT 28.415 2.105 29.265 2.435 ;
      RECT 28.640 2.435 29.040 2.705 ;
      RECT 29.580 0.800 29.980 1.070 ;
      RECT 30.480 -0.270 30.880 0.000 ;
      RECT 30.480 0.000 31.945 0.330 ;
      RECT 31.295 0.470 32.860 0.800 ;
      RECT 31.295 2.105 32.145 2.435 ;
      RECT 31.520 2.435 31.920 2.705 ;
      RECT 32.460 0.800 32.860 1.070 ;
      RECT 33.360 -0.270 33.760 0.000 ;
      RECT 33.360 0.000 34.825 0.330 ;
      RECT 34.175 0.470 35.740 0.800 ;
      RECT 34.175 3.115 35.025 3.445 ;
      RECT 34.400 3.445 34.800 3.715 ;
      RECT 35.340 0.800 35.740 1.070 ;
      RECT 36.240 -0.270 36.640 0.000 ;
      RECT 36.240 0.000 37.705 0.330 ;
      RECT 37.055 0.470 38.620 0.800 ;
      RECT 37.055 1.505 37.905 1.835 ;
      RECT 37.280 1.835 37.680 2.105 ;
      RECT 38.220 0.800 38.620 1.070 ;
      RECT 39.120 -0.270 39.520 0.000 ;
      RECT 39.120 0.000 40.585 0.330 ;
      RECT 39.935 0.470 41.500 0.800 ;
      RECT 39.935 1.505 40.785 1.835 ;
      RECT 40.160 1.835 40.560 2.105 ;
      RECT 41.100 0.800 41.500 1.070 ;
      RECT 42.000 -0.270 42.400 0.000 ;
      RECT 42.000 0.000 43.465 0.330 ;
      RECT 42.815 0.470 44.380 0.800 ;
      RECT 42.815 1.505 43.665 1.835 ;
      RECT 43.040 1.835 43.440 2.105 ;
      RECT 43.980 0.800 44.380 1.070 ;
    LAYER met3 ;
      RECT 0.100 5.905 0.700 6.305 ;
      RECT 0.200 4.475 0.600 5.905 ;
      RECT 1.350 5.905 1.950 6.305 ;
      RECT 1.450 -0.270 1.850 5.905 ;
      RECT 2.820 6.605 3.420 7.005 ;
      RECT 2.920 2.105 3.320 6.605 ;
      RECT 3.870 8.005 4.470 8.405 ;
      RECT 3.970 0.470 4.370 8.005 ;
      RECT 4.770 7.305 5.370 7.705 ;
      RECT 4.870 -0.270 5.270 7.305 ;
      RECT 5.870 8.005 6.470 8.405 ;
      RECT 5.970 2.105 6.370 8.005 ;
      RECT 6.790 14.305 7.390 14.705 ;
      RECT 6.890 0.470 7.290 14.305 ;
      RECT 7.690 5.905 8.290 6.305 ;
      RECT 7.790 -0.270 8.190 5.905 ;
      RECT 9.165 7.305 9.765 7.705 ;
      RECT 9.265 2.105 9.665 7.305 ;
      RECT 10.210 13.605 10.810 14.005 ;
      RECT 10.310 0.470 10.710 13.605 ;
      RECT 13.680 19.205 14.280 19.605 ;
      RECT 13.780 4.475 14.180 19.205 ;
      RECT 14.930 19.205 15.530 19.605 ;
      RECT 15.030 -0.270 15.430 19.205 ;
      RECT 17.885 6.605 18.485 7.005 ;
      RECT 17.985 3.115 18.385 6.605 ;
      RECT 20.840 12.205 21.440 12.605 ;
      RECT 20.940 0.470 21.340 12.205 ;
      RECT 21.740 10.105 22.340 10.505 ;
      RECT 21.840 -0.270 22.240 10.105 ;
      RECT 22.780 6.605 23.380 7.005 ;
      RECT 22.880 2.105 23.280 6.605 ;
      RECT 23.720 17.105 24.320 17.505 ;
      RECT 23.820 0.470 24.220 17.105 ;
      RECT 24.620 10.805 25.220 11.205 ;
      RECT 24.720 -0.270 25.120 10.805 ;
      RECT 25.660 6.605 26.260 7.005 ;
      RECT 25.760 2.105 26.160 6.605 ;
      RECT 26.600 17.805 27.200 18.205 ;
      RECT 26.700 0.470 27.100 17.805 ;
      RECT 27.500 11.505 28.100 11.905 ;
      RECT 27.600 -0.270 28.000 11.505 ;
      RECT 28.540 6.605 29.140 7.005 ;
      RECT 28.640 2.105 29.040 6.605 ;
      RECT 29.480 18.505 30.080 18.905 ;
      RECT 29.580 0.470 29.980 18.505 ;
      RECT 30.380 9.405 30.980 9.805 ;
      RECT 30.480 -0.270 30.880 9.405 ;
      RECT 31.420 8.005 32.020 8.405 ;
      RECT 31.520 2.105 31.920 8.005 ;
      RECT 32.360 15.005 32.960 15.405 ;
      RECT 32.460 0.470 32.860 15.005 ;
      RECT 33.260 19.205 33.860 19.605 ;
      RECT 33.360 -0.270 33.760 19.205 ;
      RECT 34.300 9.405 34.900 9.805 ;
      RECT 34.400 3.115 34.800 9.405 ;
      RECT 35.240 8.705 35.840 9.105 ;
      RECT 35.340 0.470 35.740 8.705 ;
      RECT 36.140 12.905 36.740 13.305 ;
      RECT 36.240 -0.270 36.640 12.905 ;
      RECT 37.180 8.705 37.780 9.105 ;
      RECT 37.280 1.505 37.680 8.705 ;
      RECT 38.120 15.705 38.720 16.105 ;
      RECT 38.220 0.470 38.620 15.705 ;
      RECT 39.020 19.205 39.620 19.605 ;
      RECT 39.120 -0.270 39.520 19.205 ;
      RECT 40.060 8.705 40.660 9.105 ;
      RECT 40.160 1.505 40.560 8.705 ;
      RECT 41.000 16.405 41.600 16.805 ;
      RECT 41.100 0.470 41.500 16.405 ;
      RECT 41.900 19.205 42.500 19.605 ;
      RECT 42.000 -0.270 42.400 19.205 ;
      RECT 42.940 7.305 43.540 7.705 ;
      RECT 43.040 1.505 43.440 7.305 ;
      RECT 43.880 16.405 44.480 16.805 ;
      RECT 43.980 0.470 44.380 16.405 ;
      RECT 47.290 6.905 58.380 17.035 ;
      RECT 57.780 5.905 58.380 6.905 ;
    LAYER met4 ;
      RECT 0.000 8.005 57.280 8.405 ;
      RECT 1.000 5.905 58.380 6.305 ;
      RECT 1.000 10.105 22.340 10.505 ;
      RECT 1.000 10.805 25.220 11.205 ;
      RECT 1.000 11.505 28.100 11.905 ;
      RECT 1.000 12.205 21.440 12.605 ;
      RECT 1.000 12.905 36.740 13.305 ;
      RECT 1.000 13.605 10.810 14.005 ;
      RECT 1.000 14.305 7.390 14.705 ;
      RECT 1.000 15.005 32.960 15.405 ;
      RECT 1.000 15.705 38.720 16.105 ;
      RECT 1.000 16.405 44.480 16.805 ;
      RECT 1.000 17.105 24.320 17.505 ;
      RECT 1.000 17.805 27.200 18.205 ;
      RECT 1.000 18.505 30.080 18.905 ;
      RECT 1.000 19.205 42.500 19.605 ;
      RECT 2.820 6.605 29.140 7.005 ;
      RECT 4.770 7.305 43.540 7.705 ;
      RECT 30.380 9.405 34.900 9.805 ;
      RECT 35.240 8.705 40.660 9.105 ;
      RECT 47.430 7.045 57.280 8.005 ;
      RECT 47.430 8.405 57.280 16.895 ;
  END
END memory_cell

END LIBRARY
