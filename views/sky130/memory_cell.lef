# memory_cell: written by slicetile from its generator
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO memory_cell
  CLASS BLOCK ;
  ORIGIN 0.585 1.640 ;
  FOREIGN memory_cell -0.585 -1.640 ;
  SIZE 61.695 BY 24.365 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 10.205 1.000 10.605 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 8.705 1.000 9.105 ;
    END
  END vss
  PIN bus
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 14.405 1.000 14.805 ;
    END
  END bus
  PIN hold
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 15.105 1.000 15.505 ;
    END
  END hold
  PIN cmp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 15.805 1.000 16.205 ;
    END
  END cmp
  PIN bp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 10.905 1.000 11.305 ;
    END
  END bp
  PIN ap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 13.705 1.000 14.105 ;
    END
  END ap
  PIN an
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 13.005 1.000 13.405 ;
    END
  END an
  PIN nc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 11.605 1.000 12.005 ;
    END
  END nc
  PIN pc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 12.305 1.000 12.705 ;
    END
  END pc
  PIN w_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 16.505 1.000 16.905 ;
    END
  END w_n
  PIN f_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 17.205 1.000 17.605 ;
    END
  END f_n
  PIN b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 17.905 1.000 18.305 ;
    END
  END b_n
  PIN h_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 18.605 1.000 19.005 ;
    END
  END h_n
  PIN c_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 19.305 1.000 19.705 ;
    END
  END c_n
  OBS
    LAYER li1 ;
      RECT -0.460 -1.460 11.120 -1.170 ;
      RECT -0.460 -1.170 -0.170 4.615 ;
      RECT -0.460 4.615 11.120 4.905 ;
      RECT 2.185 0.970 2.355 1.980 ;
      RECT 3.465 0.470 3.635 0.800 ;
      RECT 3.465 0.970 3.635 1.980 ;
      RECT 5.605 0.970 5.775 1.980 ;
      RECT 6.385 0.470 6.555 0.800 ;
      RECT 6.385 0.970 6.555 1.980 ;
      RECT 8.525 0.970 8.695 1.980 ;
      RECT 9.305 0.470 9.475 0.800 ;
      RECT 9.305 0.970 9.475 1.980 ;
      RECT 10.830 -1.170 11.120 4.615 ;
      RECT 12.620 -1.460 44.790 -1.170 ;
      RECT 12.620 -1.170 12.910 4.615 ;
      RECT 12.620 4.615 44.790 4.905 ;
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
      RECT 30.770 0.970 30.940 3.000 ;
      RECT 31.400 0.470 31.570 0.800 ;
      RECT 31.400 0.970 31.570 3.000 ;
      RECT 33.650 0.970 33.820 3.000 ;
      RECT 34.280 0.470 34.450 0.800 ;
      RECT 34.280 0.970 34.450 3.000 ;
      RECT 36.530 1.000 36.700 1.330 ;
      RECT 37.160 0.470 37.330 0.800 ;
      RECT 37.160 1.000 37.330 1.330 ;
      RECT 39.410 1.000 39.580 1.330 ;
      RECT 40.040 0.470 40.210 0.800 ;
      RECT 40.040 1.000 40.210 1.330 ;
      RECT 42.290 1.000 42.460 1.330 ;
      RECT 42.920 0.470 43.090 0.800 ;
      RECT 42.920 1.000 43.090 1.330 ;
      RECT 44.500 -1.170 44.790 4.615 ;
    LAYER met1 ;
      RECT -0.460 -1.460 11.120 -1.170 ;
      RECT -0.460 -1.170 -0.170 4.615 ;
      RECT -0.460 4.615 11.120 4.905 ;
      RECT 0.200 4.475 0.600 4.615 ;
      RECT 0.200 4.905 0.600 5.075 ;
      RECT 2.140 0.005 2.400 1.980 ;
      RECT 3.420 0.475 3.680 0.795 ;
      RECT 3.420 0.970 3.680 2.430 ;
      RECT 5.560 0.005 5.820 1.980 ;
      RECT 6.340 0.475 6.600 0.795 ;
      RECT 6.340 0.970 6.600 2.430 ;
      RECT 8.480 0.005 8.740 1.980 ;
      RECT 9.260 0.475 9.520 0.795 ;
      RECT 9.260 0.970 9.520 2.430 ;
      RECT 10.830 -1.170 11.120 4.615 ;
      RECT 12.620 -1.460 44.790 -1.170 ;
      RECT 12.620 -1.170 12.910 4.615 ;
      RECT 12.620 4.615 44.790 4.905 ;
      RECT 13.280 4.475 13.680 4.615 ;
      RECT 13.280 4.905 13.680 5.075 ;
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
      RECT 30.725 0.005 30.985 3.030 ;
      RECT 31.355 0.475 31.615 0.795 ;
      RECT 31.355 0.940 31.615 3.440 ;
      RECT 33.605 0.005 33.865 3.030 ;
      RECT 34.235 0.475 34.495 0.795 ;
      RECT 34.235 0.940 34.495 3.440 ;
      RECT 36.485 0.005 36.745 1.310 ;
      RECT 37.115 0.475 37.375 0.795 ;
      RECT 37.115 1.020 37.375 1.830 ;
      RECT 39.365 0.005 39.625 1.310 ;
      RECT 39.995 0.475 40.255 0.795 ;
      RECT 39.995 1.020 40.255 1.830 ;
      RECT 42.245 0.005 42.505 1.310 ;
      RECT 42.875 0.475 43.135 0.795 ;
      RECT 42.875 1.020 43.135 1.830 ;
      RECT 44.500 -1.170 44.790 4.615 ;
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
      RECT 8.625 0.470 10.210 0.800 ;
      RECT 8.625 2.105 9.550 2.435 ;
      RECT 8.890 2.435 9.290 2.705 ;
      RECT 9.810 0.800 10.210 1.070 ;
      RECT 13.280 4.475 13.680 5.075 ;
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
      RECT 30.795 3.115 31.645 3.445 ;
      RECT 31.020 3.445 31.420 3.715 ;
      RECT 31.960 0.800 32.360 1.070 ;
      RECT 32.860 -0.270 33.260 0.000 ;
      RECT 32.860 0.000 34.325 0.330 ;
      RECT 33.675 0.470 35.240 0.800 ;
      RECT 33.675 3.115 34.525 3.445 ;
      RECT 33.900 3.445 34.300 3.715 ;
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
    LAYER met3 ;
      RECT 0.100 8.705 0.700 9.105 ;
      RECT 0.200 4.475 0.600 8.705 ;
      RECT 1.350 8.705 1.950 9.105 ;
      RECT 1.450 -0.270 1.850 8.705 ;
      RECT 2.820 8.005 3.420 8.405 ;
      RECT 2.920 2.105 3.320 8.005 ;
      RECT 3.870 9.505 4.470 9.905 ;
      RECT 3.970 0.470 4.370 9.505 ;
      RECT 4.770 7.305 5.370 7.705 ;
      RECT 4.870 -0.270 5.270 7.305 ;
      RECT 5.870 9.505 6.470 9.905 ;
      RECT 5.970 2.105 6.370 9.505 ;
      RECT 6.790 11.605 7.390 12.005 ;
      RECT 6.890 0.470 7.290 11.605 ;
      RECT 7.690 8.705 8.290 9.105 ;
      RECT 7.790 -0.270 8.190 8.705 ;
      RECT 8.790 7.305 9.390 7.705 ;
      RECT 8.890 2.105 9.290 7.305 ;
      RECT 9.710 13.005 10.310 13.405 ;
      RECT 9.810 0.470 10.210 13.005 ;
      RECT 13.180 10.205 13.780 10.605 ;
      RECT 13.280 4.475 13.680 10.205 ;
      RECT 14.430 10.205 15.030 10.605 ;
      RECT 14.530 -0.270 14.930 10.205 ;
      RECT 17.385 8.005 17.985 8.405 ;
      RECT 17.485 3.115 17.885 8.005 ;
      RECT 20.340 10.905 20.940 11.305 ;
      RECT 20.440 0.470 20.840 10.905 ;
      RECT 21.240 14.405 21.840 14.805 ;
      RECT 21.340 -0.270 21.740 14.405 ;
      RECT 22.280 8.005 22.880 8.405 ;
      RECT 22.380 2.105 22.780 8.005 ;
      RECT 23.220 17.905 23.820 18.305 ;
      RECT 23.320 0.470 23.720 17.905 ;
      RECT 24.120 15.105 24.720 15.505 ;
      RECT 24.220 -0.270 24.620 15.105 ;
      RECT 25.160 8.005 25.760 8.405 ;
      RECT 25.260 2.105 25.660 8.005 ;
      RECT 26.100 18.605 26.700 19.005 ;
      RECT 26.200 0.470 26.600 18.605 ;
      RECT 27.000 15.805 27.600 16.205 ;
      RECT 27.100 -0.270 27.500 15.805 ;
      RECT 28.040 8.005 28.640 8.405 ;
      RECT 28.140 2.105 28.540 8.005 ;
      RECT 28.980 19.305 29.580 19.705 ;
      RECT 29.080 0.470 29.480 19.305 ;
      RECT 29.880 5.905 30.480 6.305 ;
      RECT 29.980 -0.270 30.380 5.905 ;
      RECT 30.920 9.505 31.520 9.905 ;
      RECT 31.020 3.115 31.420 9.505 ;
      RECT 31.860 12.305 32.460 12.705 ;
      RECT 31.960 0.470 32.360 12.305 ;
      RECT 32.760 10.205 33.360 10.605 ;
      RECT 32.860 -0.270 33.260 10.205 ;
      RECT 33.800 5.905 34.400 6.305 ;
      RECT 33.900 3.115 34.300 5.905 ;
      RECT 34.740 6.605 35.340 7.005 ;
      RECT 34.840 0.470 35.240 6.605 ;
      RECT 35.640 13.705 36.240 14.105 ;
      RECT 35.740 -0.270 36.140 13.705 ;
      RECT 36.680 6.605 37.280 7.005 ;
      RECT 36.780 1.505 37.180 6.605 ;
      RECT 37.620 16.505 38.220 16.905 ;
      RECT 37.720 0.470 38.120 16.505 ;
      RECT 38.520 10.205 39.120 10.605 ;
      RECT 38.620 -0.270 39.020 10.205 ;
      RECT 39.560 6.605 40.160 7.005 ;
      RECT 39.660 1.505 40.060 6.605 ;
      RECT 40.500 17.205 41.100 17.605 ;
      RECT 40.600 0.470 41.000 17.205 ;
      RECT 41.400 10.205 42.000 10.605 ;
      RECT 41.500 -0.270 41.900 10.205 ;
      RECT 42.440 7.305 43.040 7.705 ;
      RECT 42.540 1.505 42.940 7.305 ;
      RECT 43.380 17.205 43.980 17.605 ;
      RECT 43.480 0.470 43.880 17.205 ;
      RECT 46.790 9.365 61.110 22.725 ;
      RECT 60.510 8.705 61.110 9.365 ;
    LAYER met4 ;
      RECT 0.000 9.505 60.010 9.905 ;
      RECT 1.000 8.705 61.110 9.105 ;
      RECT 1.000 10.205 42.000 10.605 ;
      RECT 1.000 10.905 20.940 11.305 ;
      RECT 1.000 11.605 7.390 12.005 ;
      RECT 1.000 12.305 32.460 12.705 ;
      RECT 1.000 13.005 10.310 13.405 ;
      RECT 1.000 13.705 36.240 14.105 ;
      RECT 1.000 14.405 21.840 14.805 ;
      RECT 1.000 15.105 24.720 15.505 ;
      RECT 1.000 15.805 27.600 16.205 ;
      RECT 1.000 16.505 38.220 16.905 ;
      RECT 1.000 17.205 43.980 17.605 ;
      RECT 1.000 17.905 23.820 18.305 ;
      RECT 1.000 18.605 26.700 19.005 ;
      RECT 1.000 19.305 29.580 19.705 ;
      RECT 2.820 8.005 28.640 8.405 ;
      RECT 4.770 7.305 43.040 7.705 ;
      RECT 29.880 5.905 34.400 6.305 ;
      RECT 34.740 6.605 40.160 7.005 ;
      RECT 46.930 9.905 60.010 22.585 ;
  END
END memory_cell

END LIBRARY
