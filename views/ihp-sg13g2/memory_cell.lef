# memory_cell: written by slicetile from its generator
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO memory_cell
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN memory_cell -0.000 -0.000 ;
  SIZE 46.060 BY 16.425 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.950 1.000 1.350 ;
        RECT 0.000 8.450 1.000 8.850 ;
        RECT 0.000 9.950 1.000 10.350 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 4.700 1.000 5.100 ;
    END
  END vss
  PIN bus
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 5.450 1.000 5.850 ;
    END
  END bus
  PIN hold
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 6.200 1.000 6.600 ;
    END
  END hold
  PIN cmp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 6.950 1.000 7.350 ;
    END
  END cmp
  PIN bp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 11.450 1.000 11.850 ;
    END
  END bp
  PIN ap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.700 1.000 8.100 ;
    END
  END ap
  PIN an
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 9.200 1.000 9.600 ;
    END
  END an
  PIN nc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 10.700 1.000 11.100 ;
    END
  END nc
  PIN f_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 1.700 1.000 2.100 ;
    END
  END f_n
  PIN b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 2.450 1.000 2.850 ;
    END
  END b_n
  PIN h_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 3.200 1.000 3.600 ;
    END
  END h_n
  PIN c_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 3.950 1.000 4.350 ;
    END
  END c_n
  OBS
    LAYER Metal1 ;
      RECT 0.240 0.240 28.420 0.540 ;
      RECT 0.240 0.540 0.540 15.595 ;
      RECT 0.240 15.595 28.420 15.895 ;
      RECT 1.485 1.780 1.695 2.720 ;
      RECT 1.995 1.170 2.205 1.600 ;
      RECT 1.995 1.780 2.205 2.720 ;
      RECT 3.685 1.780 3.895 2.720 ;
      RECT 4.195 1.170 4.405 1.600 ;
      RECT 4.195 1.780 4.405 2.720 ;
      RECT 5.885 1.780 6.095 2.720 ;
      RECT 6.395 1.170 6.605 1.600 ;
      RECT 6.395 1.780 6.605 2.720 ;
      RECT 8.085 1.780 8.295 2.720 ;
      RECT 8.595 1.170 8.805 1.600 ;
      RECT 8.595 1.780 8.805 2.720 ;
      RECT 10.285 1.805 10.495 9.545 ;
      RECT 10.795 1.170 11.005 1.600 ;
      RECT 10.795 1.805 11.005 9.545 ;
      RECT 12.485 1.795 12.695 3.755 ;
      RECT 12.995 1.170 13.205 1.600 ;
      RECT 12.995 1.795 13.205 3.755 ;
      RECT 14.315 1.780 14.525 2.210 ;
      RECT 14.995 1.170 15.205 1.600 ;
      RECT 14.995 1.780 15.205 2.210 ;
      RECT 16.315 1.825 16.525 7.525 ;
      RECT 16.995 1.170 17.205 1.600 ;
      RECT 16.995 1.825 17.205 7.525 ;
      RECT 18.315 1.805 18.525 9.545 ;
      RECT 19.695 1.170 19.905 1.600 ;
      RECT 19.695 1.805 19.905 9.545 ;
      RECT 21.075 1.805 21.285 9.545 ;
      RECT 24.385 1.855 24.595 4.495 ;
      RECT 24.915 1.170 25.125 1.600 ;
      RECT 24.915 1.855 25.125 4.495 ;
      RECT 28.120 0.540 28.420 15.595 ;
      RECT 28.920 0.240 43.480 0.540 ;
      RECT 28.920 0.540 29.220 15.595 ;
      RECT 28.920 15.595 43.480 15.895 ;
      RECT 31.705 1.795 31.915 3.755 ;
      RECT 32.215 1.170 32.425 1.600 ;
      RECT 32.215 1.795 32.425 3.755 ;
      RECT 34.555 1.780 34.765 2.210 ;
      RECT 35.435 1.170 35.645 1.600 ;
      RECT 35.435 1.780 35.645 2.210 ;
      RECT 39.165 1.780 39.375 2.210 ;
      RECT 39.955 1.170 40.165 1.600 ;
      RECT 39.955 1.780 40.165 2.210 ;
      RECT 41.255 1.805 41.465 9.545 ;
      RECT 42.135 1.170 42.345 1.600 ;
      RECT 42.135 1.805 42.345 9.545 ;
      RECT 43.180 0.540 43.480 15.595 ;
      RECT 44.940 8.040 45.540 8.640 ;
      RECT 44.940 10.075 45.540 10.675 ;
    LAYER Metal2 ;
      RECT 0.170 0.850 0.570 1.450 ;
      RECT 0.170 8.350 0.570 8.950 ;
      RECT 0.170 9.850 0.570 10.450 ;
      RECT 0.240 0.240 28.420 0.540 ;
      RECT 0.240 0.540 0.540 0.850 ;
      RECT 0.240 1.450 0.540 8.350 ;
      RECT 0.240 8.950 0.540 9.850 ;
      RECT 0.240 10.450 0.540 15.595 ;
      RECT 0.240 15.595 28.420 15.895 ;
      RECT 0.850 0.770 1.110 10.680 ;
      RECT 1.490 0.770 1.690 2.600 ;
      RECT 1.970 2.930 2.230 12.640 ;
      RECT 2.000 0.880 2.200 1.600 ;
      RECT 2.000 1.900 2.200 2.930 ;
      RECT 2.580 1.310 2.840 10.680 ;
      RECT 3.050 0.770 3.310 11.170 ;
      RECT 3.690 0.770 3.890 2.600 ;
      RECT 4.170 2.930 4.430 12.640 ;
      RECT 4.200 0.880 4.400 1.600 ;
      RECT 4.200 1.900 4.400 2.930 ;
      RECT 4.780 1.310 5.040 10.680 ;
      RECT 5.250 0.770 5.510 11.660 ;
      RECT 5.890 0.770 6.090 2.600 ;
      RECT 6.370 2.930 6.630 12.640 ;
      RECT 6.400 0.880 6.600 1.600 ;
      RECT 6.400 1.900 6.600 2.930 ;
      RECT 6.980 1.310 7.240 10.680 ;
      RECT 7.450 0.770 7.710 13.620 ;
      RECT 8.090 0.770 8.290 2.600 ;
      RECT 8.570 2.930 8.830 11.170 ;
      RECT 8.600 0.880 8.800 1.600 ;
      RECT 8.600 1.900 8.800 2.930 ;
      RECT 9.180 1.310 9.440 10.680 ;
      RECT 9.650 0.770 9.910 11.170 ;
      RECT 10.290 0.770 10.490 9.510 ;
      RECT 10.770 9.855 11.030 14.110 ;
      RECT 10.800 0.880 11.000 1.600 ;
      RECT 10.800 1.840 11.000 9.855 ;
      RECT 11.380 1.310 11.640 10.680 ;
      RECT 11.850 0.770 12.110 13.620 ;
      RECT 12.490 0.770 12.690 3.740 ;
      RECT 12.970 3.955 13.230 14.600 ;
      RECT 13.000 0.880 13.200 1.600 ;
      RECT 13.000 1.810 13.200 3.955 ;
      RECT 13.580 1.310 13.840 10.680 ;
      RECT 14.290 0.540 14.550 0.850 ;
      RECT 14.320 0.850 14.520 2.140 ;
      RECT 14.970 2.475 15.230 14.600 ;
      RECT 15.000 0.880 15.200 1.600 ;
      RECT 15.000 1.850 15.200 2.475 ;
      RECT 15.580 1.310 15.840 14.600 ;
      RECT 16.290 0.540 16.550 0.850 ;
      RECT 16.320 0.850 16.520 7.485 ;
      RECT 16.970 7.855 17.230 13.620 ;
      RECT 17.000 0.880 17.200 1.600 ;
      RECT 17.000 1.865 17.200 7.855 ;
      RECT 17.580 1.310 17.840 10.680 ;
      RECT 18.290 0.540 18.550 0.850 ;
      RECT 18.320 0.850 18.520 9.510 ;
      RECT 19.670 9.855 19.930 12.640 ;
      RECT 19.700 0.880 19.900 1.600 ;
      RECT 19.700 1.840 19.900 9.855 ;
      RECT 21.080 0.770 21.280 9.510 ;
      RECT 21.660 1.310 21.920 10.680 ;
      RECT 22.130 0.770 22.390 13.620 ;
      RECT 24.390 0.770 24.590 4.345 ;
      RECT 24.890 4.855 25.150 10.680 ;
      RECT 24.920 0.880 25.120 1.600 ;
      RECT 24.920 2.005 25.120 4.855 ;
      RECT 27.650 1.310 27.910 14.600 ;
      RECT 28.120 0.540 28.420 15.595 ;
      RECT 28.920 0.240 43.480 0.540 ;
      RECT 28.920 0.540 29.220 15.595 ;
      RECT 28.920 15.595 43.480 15.895 ;
      RECT 29.430 0.770 29.690 14.110 ;
      RECT 31.710 0.770 31.910 3.740 ;
      RECT 32.190 3.955 32.450 10.680 ;
      RECT 32.220 0.880 32.420 1.600 ;
      RECT 32.220 1.810 32.420 3.955 ;
      RECT 33.950 1.310 34.210 15.090 ;
      RECT 34.530 0.540 34.790 0.850 ;
      RECT 34.560 0.850 34.760 2.140 ;
      RECT 35.410 2.375 35.670 12.640 ;
      RECT 35.440 0.880 35.640 1.600 ;
      RECT 35.440 1.850 35.640 2.375 ;
      RECT 37.170 1.310 37.430 10.680 ;
      RECT 39.140 0.540 39.400 0.850 ;
      RECT 39.170 0.850 39.370 2.140 ;
      RECT 39.930 2.250 40.190 14.600 ;
      RECT 39.960 0.880 40.160 1.600 ;
      RECT 39.960 1.850 40.160 2.250 ;
      RECT 40.530 1.310 40.790 15.090 ;
      RECT 41.230 0.540 41.490 0.850 ;
      RECT 41.260 0.850 41.460 9.510 ;
      RECT 42.110 9.855 42.370 14.110 ;
      RECT 42.140 0.880 42.340 1.600 ;
      RECT 42.140 1.840 42.340 9.855 ;
      RECT 42.710 1.310 42.970 13.130 ;
      RECT 43.180 0.540 43.480 1.750 ;
      RECT 43.180 1.750 43.580 2.350 ;
      RECT 43.180 2.350 43.480 15.595 ;
      RECT 44.940 8.040 45.540 8.640 ;
      RECT 44.940 10.075 45.540 10.675 ;
    LAYER Metal3 ;
      RECT 0.170 0.850 0.570 1.450 ;
      RECT 0.170 8.350 0.570 8.950 ;
      RECT 0.170 9.850 0.570 10.450 ;
      RECT 0.780 10.395 1.500 10.675 ;
      RECT 0.835 0.750 2.195 1.080 ;
      RECT 1.470 1.290 2.855 1.620 ;
      RECT 1.470 2.930 2.245 3.260 ;
      RECT 1.900 12.355 35.740 12.635 ;
      RECT 2.510 10.395 3.110 10.675 ;
      RECT 2.980 10.885 9.980 11.165 ;
      RECT 3.035 0.750 4.395 1.080 ;
      RECT 3.670 1.290 5.055 1.620 ;
      RECT 3.670 2.930 4.445 3.260 ;
      RECT 4.710 10.395 5.310 10.675 ;
      RECT 5.180 11.375 6.110 11.655 ;
      RECT 5.235 0.750 6.595 1.080 ;
      RECT 5.870 1.290 7.255 1.620 ;
      RECT 5.870 2.930 6.645 3.260 ;
      RECT 6.910 10.395 7.510 10.675 ;
      RECT 7.380 13.335 22.460 13.615 ;
      RECT 7.435 0.750 8.795 1.080 ;
      RECT 8.070 1.290 9.455 1.620 ;
      RECT 8.070 2.930 8.845 3.260 ;
      RECT 9.110 10.395 13.910 10.675 ;
      RECT 9.635 0.750 10.995 1.080 ;
      RECT 10.270 1.290 11.655 1.620 ;
      RECT 10.270 9.855 11.045 10.185 ;
      RECT 10.700 13.825 42.440 14.105 ;
      RECT 11.835 0.750 13.195 1.080 ;
      RECT 12.470 1.290 13.855 1.620 ;
      RECT 12.470 3.955 13.245 4.285 ;
      RECT 12.900 14.315 40.260 14.595 ;
      RECT 14.275 0.750 15.025 1.080 ;
      RECT 14.385 1.290 15.855 1.620 ;
      RECT 14.385 2.475 15.245 2.805 ;
      RECT 16.275 0.750 17.025 1.080 ;
      RECT 16.385 1.290 17.855 1.620 ;
      RECT 16.385 7.855 17.245 8.185 ;
      RECT 17.510 10.395 18.110 10.675 ;
      RECT 18.275 0.750 21.325 1.080 ;
      RECT 19.425 1.290 21.935 1.620 ;
      RECT 19.425 9.855 20.175 10.185 ;
      RECT 21.590 10.395 22.190 10.675 ;
      RECT 22.115 0.750 25.095 1.080 ;
      RECT 23.505 10.885 43.480 11.165 ;
      RECT 24.305 12.845 43.040 13.125 ;
      RECT 24.380 1.290 27.925 1.620 ;
      RECT 24.380 4.855 25.165 5.185 ;
      RECT 24.820 10.395 45.540 10.675 ;
      RECT 25.105 14.805 40.860 15.085 ;
      RECT 29.415 0.750 32.415 1.080 ;
      RECT 31.690 1.290 34.225 1.620 ;
      RECT 31.690 3.955 32.465 4.285 ;
      RECT 34.515 0.750 35.265 1.080 ;
      RECT 34.725 1.290 37.445 1.620 ;
      RECT 34.725 2.375 35.685 2.705 ;
      RECT 39.125 0.750 39.875 1.080 ;
      RECT 39.290 1.290 40.805 1.620 ;
      RECT 39.290 2.250 40.205 2.580 ;
      RECT 41.215 0.750 41.965 1.080 ;
      RECT 41.425 1.290 42.985 1.620 ;
      RECT 41.425 9.855 42.385 10.185 ;
      RECT 43.180 1.750 43.580 2.350 ;
      RECT 44.940 8.040 45.540 8.640 ;
      RECT 44.940 10.075 45.540 10.395 ;
    LAYER Metal4 ;
      RECT 0.170 0.850 0.570 1.450 ;
      RECT 0.170 8.350 0.570 8.950 ;
      RECT 0.170 9.850 0.570 10.450 ;
      RECT 1.000 5.450 1.400 10.735 ;
      RECT 2.610 2.450 3.010 10.735 ;
      RECT 3.410 6.200 3.810 11.225 ;
      RECT 4.810 3.200 5.210 10.735 ;
      RECT 5.610 6.950 6.010 11.715 ;
      RECT 7.010 3.950 7.410 10.735 ;
      RECT 9.210 1.700 9.610 10.735 ;
      RECT 17.610 7.700 18.010 10.735 ;
      RECT 21.690 10.335 22.090 11.850 ;
      RECT 23.605 4.700 24.005 11.225 ;
      RECT 24.405 9.200 24.805 13.185 ;
      RECT 25.205 10.700 25.605 15.145 ;
      RECT 43.180 1.750 43.580 2.350 ;
      RECT 45.040 8.040 45.440 8.640 ;
    LAYER Metal5 ;
      RECT 1.000 0.950 9.610 1.350 ;
      RECT 1.000 1.700 9.610 2.100 ;
      RECT 1.000 2.450 3.010 2.850 ;
      RECT 1.000 3.200 5.210 3.600 ;
      RECT 1.000 3.950 7.410 4.350 ;
      RECT 1.000 4.700 24.005 5.100 ;
      RECT 1.000 5.450 1.400 5.850 ;
      RECT 1.000 6.200 3.810 6.600 ;
      RECT 1.000 6.950 6.010 7.350 ;
      RECT 1.000 7.700 18.010 8.100 ;
      RECT 1.000 8.450 24.805 8.850 ;
      RECT 1.000 9.200 24.805 9.600 ;
      RECT 1.000 9.950 25.605 10.350 ;
      RECT 1.000 10.700 25.605 11.100 ;
      RECT 1.000 11.450 22.090 11.850 ;
      RECT 26.655 0.000 43.680 16.425 ;
      RECT 44.420 7.520 46.060 9.160 ;
    LAYER TopMetal1 ;
      RECT 27.255 0.600 42.480 7.520 ;
      RECT 27.255 7.520 46.060 9.160 ;
      RECT 27.255 9.160 42.480 15.825 ;
  END
END memory_cell

END LIBRARY
