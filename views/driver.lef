# written from the GDS of driver by python -m shunt_tiles.driver.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO driver
  CLASS BLOCK ;
  FOREIGN driver ;
  ORIGIN 2.150 6.695 ;
  SIZE 39.620 BY 15.455 ;
  PIN in
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.400 0.000 -1.000 1.350 ;
    END
  END in
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 36.320 0.000 36.720 1.350 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -1.400 7.005 -0.800 8.205 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -1.400 -6.095 -0.800 -4.895 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -1.200 -5.700 36.520 -5.290 ;
      RECT 0.065 -1.495 0.235 0.020 ;
      RECT 0.845 -1.495 1.015 0.020 ;
      RECT 3.325 -3.665 3.495 0.020 ;
      RECT 4.105 -3.665 4.275 0.020 ;
      RECT 5.805 -3.090 5.975 0.020 ;
      RECT 6.585 -3.090 6.755 0.020 ;
      RECT 7.365 -3.090 7.535 0.020 ;
      RECT 9.065 -3.325 9.235 0.020 ;
      RECT 9.845 -3.325 10.015 0.020 ;
      RECT 10.625 -3.325 10.795 0.020 ;
      RECT 11.405 -3.325 11.575 0.020 ;
      RECT 12.185 -3.325 12.355 0.020 ;
      RECT 13.885 -3.990 14.055 0.020 ;
      RECT 14.665 -3.990 14.835 0.020 ;
      RECT 15.445 -3.990 15.615 0.020 ;
      RECT 16.225 -3.990 16.395 0.020 ;
      RECT 17.005 -3.990 17.175 0.020 ;
      RECT 17.785 -3.990 17.955 0.020 ;
      RECT 18.565 -3.990 18.735 0.020 ;
      RECT 21.825 -4.260 21.995 0.020 ;
      RECT 22.605 -4.260 22.775 0.020 ;
      RECT 23.385 -4.260 23.555 0.020 ;
      RECT 24.165 -4.260 24.335 0.020 ;
      RECT 24.945 -4.260 25.115 0.020 ;
      RECT 25.725 -4.260 25.895 0.020 ;
      RECT 26.505 -4.260 26.675 0.020 ;
      RECT 27.285 -4.260 27.455 0.020 ;
      RECT 28.065 -4.260 28.235 0.020 ;
      RECT -0.275 -1.915 1.355 -1.745 ;
      RECT -0.275 -1.745 -0.105 0.270 ;
      RECT 1.185 -1.745 1.355 0.270 ;
      RECT -0.275 0.270 1.355 0.440 ;
      RECT 2.985 -4.085 4.615 -3.915 ;
      RECT 2.985 -3.915 3.155 0.270 ;
      RECT 4.445 -3.915 4.615 0.270 ;
      RECT 2.985 0.270 4.615 0.440 ;
      RECT 5.465 -3.510 7.875 -3.340 ;
      RECT 5.465 -3.340 5.635 0.270 ;
      RECT 7.705 -3.340 7.875 0.270 ;
      RECT 5.465 0.270 7.875 0.440 ;
      RECT 8.725 -3.745 12.695 -3.575 ;
      RECT 8.725 -3.575 8.895 0.270 ;
      RECT 12.525 -3.575 12.695 0.270 ;
      RECT 8.725 0.270 12.695 0.440 ;
      RECT 13.545 -4.410 19.075 -4.240 ;
      RECT 13.545 -4.240 13.715 0.270 ;
      RECT 18.905 -4.240 19.075 0.270 ;
      RECT 13.545 0.270 19.075 0.440 ;
      RECT 21.485 -4.680 28.575 -4.510 ;
      RECT 21.485 -4.510 21.655 0.270 ;
      RECT 28.405 -4.510 28.575 0.270 ;
      RECT 21.485 0.270 28.575 0.440 ;
      RECT 0.065 1.330 0.235 2.785 ;
      RECT 0.845 1.330 1.015 2.785 ;
      RECT 1.625 1.330 1.795 2.785 ;
      RECT -0.275 0.910 2.135 1.080 ;
      RECT -0.275 1.080 -0.105 3.035 ;
      RECT 1.965 1.080 2.135 3.035 ;
      RECT -0.275 3.035 2.135 3.205 ;
      RECT 13.885 1.330 14.055 6.135 ;
      RECT 14.665 1.330 14.835 6.135 ;
      RECT 15.445 1.330 15.615 6.135 ;
      RECT 16.225 1.330 16.395 6.135 ;
      RECT 17.005 1.330 17.175 6.135 ;
      RECT 17.785 1.330 17.955 6.135 ;
      RECT 18.565 1.330 18.735 6.135 ;
      RECT 19.345 1.330 19.515 6.135 ;
      RECT 20.125 1.330 20.295 6.135 ;
      RECT 21.825 1.330 21.995 6.295 ;
      RECT 22.605 1.330 22.775 6.295 ;
      RECT 23.385 1.330 23.555 6.295 ;
      RECT 24.165 1.330 24.335 6.295 ;
      RECT 24.945 1.330 25.115 6.295 ;
      RECT 25.725 1.330 25.895 6.295 ;
      RECT 26.505 1.330 26.675 6.295 ;
      RECT 27.285 1.330 27.455 6.295 ;
      RECT 28.065 1.330 28.235 6.295 ;
      RECT 28.845 1.330 29.015 6.295 ;
      RECT 29.625 1.330 29.795 6.295 ;
      RECT 30.405 1.330 30.575 6.295 ;
      RECT 31.185 1.330 31.355 6.295 ;
      RECT 31.965 1.330 32.135 6.295 ;
      RECT 32.745 1.330 32.915 6.295 ;
      RECT 33.525 1.330 33.695 6.295 ;
      RECT 34.305 1.330 34.475 6.295 ;
      RECT 35.085 1.330 35.255 6.295 ;
      RECT 3.325 1.330 3.495 6.370 ;
      RECT 4.105 1.330 4.275 6.370 ;
      RECT 5.805 1.330 5.975 6.370 ;
      RECT 6.585 1.330 6.755 6.370 ;
      RECT 7.365 1.330 7.535 6.370 ;
      RECT 9.065 1.330 9.235 6.370 ;
      RECT 9.845 1.330 10.015 6.370 ;
      RECT 10.625 1.330 10.795 6.370 ;
      RECT 11.405 1.330 11.575 6.370 ;
      RECT 12.185 1.330 12.355 6.370 ;
      RECT 13.545 0.910 20.635 1.080 ;
      RECT 13.545 1.080 13.715 6.385 ;
      RECT 20.465 1.080 20.635 6.385 ;
      RECT 13.545 6.385 20.635 6.555 ;
      RECT 21.485 0.910 35.595 1.080 ;
      RECT 21.485 1.080 21.655 6.545 ;
      RECT 35.425 1.080 35.595 6.545 ;
      RECT 21.485 6.545 35.595 6.715 ;
      RECT 2.985 0.910 4.615 1.080 ;
      RECT 2.985 1.080 3.155 6.620 ;
      RECT 4.445 1.080 4.615 6.620 ;
      RECT 2.985 6.620 4.615 6.790 ;
      RECT 5.465 0.910 7.875 1.080 ;
      RECT 5.465 1.080 5.635 6.620 ;
      RECT 7.705 1.080 7.875 6.620 ;
      RECT 5.465 6.620 7.875 6.790 ;
      RECT 8.725 0.910 12.695 1.080 ;
      RECT 8.725 1.080 8.895 6.620 ;
      RECT 12.525 1.080 12.695 6.620 ;
      RECT 8.725 6.620 12.695 6.790 ;
      RECT -1.200 7.400 36.520 7.810 ;
    LAYER met1 ;
      POLYGON 21.360 -4.755 21.360 -4.435 21.620 -4.435 21.620 -4.480 27.905 -4.480 27.905 -4.710 21.620 -4.710 21.620 -4.755 ;
      POLYGON 13.420 -4.485 13.420 -4.165 13.680 -4.165 13.680 -4.210 18.405 -4.210 18.405 -4.440 13.680 -4.440 13.680 -4.485 ;
      POLYGON 2.860 -4.160 2.860 -3.840 3.120 -3.840 3.120 -3.885 3.945 -3.885 3.945 -4.115 3.120 -4.115 3.120 -4.160 ;
      POLYGON 8.600 -3.820 8.600 -3.500 8.860 -3.500 8.860 -3.545 12.025 -3.545 12.025 -3.775 8.860 -3.775 8.860 -3.820 ;
      POLYGON 5.340 -3.585 5.340 -3.265 5.600 -3.265 5.600 -3.310 7.205 -3.310 7.205 -3.540 5.600 -3.540 5.600 -3.585 ;
      POLYGON -0.400 -1.990 -0.400 -1.670 -0.140 -1.670 -0.140 -1.715 0.685 -1.715 0.685 -1.945 -0.140 -1.945 -0.140 -1.990 ;
      RECT 0.020 -1.575 0.280 0.000 ;
      RECT 0.800 -1.475 1.060 0.000 ;
      RECT 3.280 -3.745 3.540 0.000 ;
      RECT 4.060 -3.645 4.320 0.000 ;
      RECT 5.760 -3.170 6.020 0.000 ;
      RECT 6.540 -3.070 6.800 0.000 ;
      RECT 7.320 -3.170 7.580 0.000 ;
      RECT 9.020 -3.405 9.280 0.000 ;
      RECT 9.800 -3.305 10.060 0.000 ;
      RECT 10.580 -3.405 10.840 0.000 ;
      RECT 11.360 -3.305 11.620 0.000 ;
      RECT 12.140 -3.405 12.400 0.000 ;
      RECT 13.840 -4.070 14.100 0.000 ;
      RECT 14.620 -3.970 14.880 0.000 ;
      RECT 15.400 -4.070 15.660 0.000 ;
      RECT 16.180 -3.970 16.440 0.000 ;
      RECT 16.960 -4.070 17.220 0.000 ;
      RECT 17.740 -3.970 18.000 0.000 ;
      RECT 18.520 -4.070 18.780 0.000 ;
      POLYGON -0.800 -6.095 -0.800 -4.895 -1.260 -4.895 -1.260 0.000 -0.560 0.000 -0.560 -4.895 2.000 -4.895 2.000 0.000 2.700 0.000 2.700 -4.895 4.480 -4.895 4.480 0.000 5.180 0.000 5.180 -4.895 7.740 -4.895 7.740 0.000 8.440 0.000 8.440 -4.895 12.560 -4.895 12.560 0.000 13.260 0.000 13.260 -4.895 20.500 -4.895 20.500 0.000 21.200 0.000 21.200 -4.895 36.720 -4.895 36.720 -6.095 ;
      RECT 21.780 -4.340 22.040 0.000 ;
      RECT 22.560 -4.240 22.820 0.000 ;
      RECT 23.340 -4.340 23.600 0.000 ;
      RECT 24.120 -4.240 24.380 0.000 ;
      RECT 24.900 -4.340 25.160 0.000 ;
      RECT 25.680 -4.240 25.940 0.000 ;
      RECT 26.460 -4.340 26.720 0.000 ;
      RECT 27.240 -4.240 27.500 0.000 ;
      RECT 28.020 -4.340 28.280 0.000 ;
      RECT -0.400 0.240 1.465 1.110 ;
      RECT 2.860 0.240 3.945 1.110 ;
      RECT 5.340 0.240 7.205 1.110 ;
      RECT 8.600 0.240 12.025 1.110 ;
      RECT 13.420 0.240 19.965 1.110 ;
      RECT 21.360 0.240 34.925 1.110 ;
      RECT 0.800 1.350 1.060 2.765 ;
      RECT 0.020 1.350 0.280 2.865 ;
      RECT 1.580 1.350 1.840 2.865 ;
      POLYGON -0.400 2.960 -0.400 3.280 -0.140 3.280 -0.140 3.235 1.465 3.235 1.465 3.005 -0.140 3.005 -0.140 2.960 ;
      RECT 14.620 1.350 14.880 6.115 ;
      RECT 16.180 1.350 16.440 6.115 ;
      RECT 17.740 1.350 18.000 6.115 ;
      RECT 19.300 1.350 19.560 6.115 ;
      RECT 13.840 1.350 14.100 6.215 ;
      RECT 15.400 1.350 15.660 6.215 ;
      RECT 16.960 1.350 17.220 6.215 ;
      RECT 18.520 1.350 18.780 6.215 ;
      RECT 20.080 1.350 20.340 6.215 ;
      RECT 22.560 1.350 22.820 6.275 ;
      RECT 24.120 1.350 24.380 6.275 ;
      RECT 25.680 1.350 25.940 6.275 ;
      RECT 27.240 1.350 27.500 6.275 ;
      RECT 28.800 1.350 29.060 6.275 ;
      RECT 30.360 1.350 30.620 6.275 ;
      RECT 31.920 1.350 32.180 6.275 ;
      RECT 33.480 1.350 33.740 6.275 ;
      RECT 35.040 1.350 35.300 6.275 ;
      RECT 4.060 1.350 4.320 6.350 ;
      RECT 6.540 1.350 6.800 6.350 ;
      RECT 9.800 1.350 10.060 6.350 ;
      RECT 11.360 1.350 11.620 6.350 ;
      RECT 21.780 1.350 22.040 6.375 ;
      RECT 23.340 1.350 23.600 6.375 ;
      RECT 24.900 1.350 25.160 6.375 ;
      RECT 26.460 1.350 26.720 6.375 ;
      RECT 28.020 1.350 28.280 6.375 ;
      RECT 29.580 1.350 29.840 6.375 ;
      RECT 31.140 1.350 31.400 6.375 ;
      RECT 32.700 1.350 32.960 6.375 ;
      RECT 34.260 1.350 34.520 6.375 ;
      RECT 3.280 1.350 3.540 6.450 ;
      RECT 5.760 1.350 6.020 6.450 ;
      RECT 7.320 1.350 7.580 6.450 ;
      RECT 9.020 1.350 9.280 6.450 ;
      RECT 10.580 1.350 10.840 6.450 ;
      RECT 12.140 1.350 12.400 6.450 ;
      POLYGON 13.420 6.310 13.420 6.630 13.680 6.630 13.680 6.585 19.965 6.585 19.965 6.355 13.680 6.355 13.680 6.310 ;
      POLYGON 21.360 6.470 21.360 6.790 21.620 6.790 21.620 6.745 34.925 6.745 34.925 6.515 21.620 6.515 21.620 6.470 ;
      POLYGON 2.860 6.545 2.860 6.865 3.120 6.865 3.120 6.820 3.945 6.820 3.945 6.590 3.120 6.590 3.120 6.545 ;
      POLYGON 5.340 6.545 5.340 6.865 5.600 6.865 5.600 6.820 7.205 6.820 7.205 6.590 5.600 6.590 5.600 6.545 ;
      POLYGON 8.600 6.545 8.600 6.865 8.860 6.865 8.860 6.820 12.025 6.820 12.025 6.590 8.860 6.590 8.860 6.545 ;
      POLYGON -1.260 1.350 -1.260 7.005 -0.800 7.005 -0.800 8.205 36.720 8.205 36.720 7.005 21.200 7.005 21.200 1.350 20.500 1.350 20.500 7.005 13.260 7.005 13.260 1.350 12.560 1.350 12.560 7.005 8.440 7.005 8.440 1.350 7.740 1.350 7.740 7.005 5.180 7.005 5.180 1.350 4.480 1.350 4.480 7.005 2.700 7.005 2.700 1.350 2.000 1.350 2.000 7.005 -0.560 7.005 -0.560 1.350 ;
    LAYER met2 ;
      RECT 0.020 -6.095 0.280 -0.140 ;
      RECT 3.280 -6.095 3.540 -0.140 ;
      RECT 5.760 -6.095 6.020 -0.140 ;
      RECT 7.320 -6.095 7.580 -0.140 ;
      RECT 9.020 -6.095 9.280 -0.140 ;
      RECT 10.580 -6.095 10.840 -0.140 ;
      RECT 12.140 -6.095 12.400 -0.140 ;
      RECT 13.840 -6.095 14.100 -0.140 ;
      RECT 15.400 -6.095 15.660 -0.140 ;
      RECT 16.960 -6.095 17.220 -0.140 ;
      RECT 18.520 -6.095 18.780 -0.140 ;
      RECT 21.780 -6.095 22.040 -0.140 ;
      RECT 23.340 -6.095 23.600 -0.140 ;
      RECT 24.900 -6.095 25.160 -0.140 ;
      RECT 26.460 -6.095 26.720 -0.140 ;
      RECT 28.020 -6.095 28.280 -0.140 ;
      POLYGON 22.560 -0.320 22.560 1.670 22.820 1.670 22.820 1.350 24.120 1.350 24.120 1.670 24.380 1.670 24.380 1.350 25.680 1.350 25.680 1.670 25.940 1.670 25.940 1.350 27.240 1.350 27.240 1.670 27.500 1.670 27.500 1.350 28.800 1.350 28.800 1.670 29.060 1.670 29.060 1.350 30.360 1.350 30.360 1.670 30.620 1.670 30.620 1.350 31.920 1.350 31.920 1.670 32.180 1.670 32.180 1.350 33.480 1.350 33.480 1.670 33.740 1.670 33.740 1.350 35.040 1.350 35.040 1.670 35.300 1.670 35.300 1.350 36.320 1.350 36.320 0.000 27.500 0.000 27.500 -0.320 27.240 -0.320 27.240 0.000 25.940 0.000 25.940 -0.320 25.680 -0.320 25.680 0.000 24.380 0.000 24.380 -0.320 24.120 -0.320 24.120 0.000 22.820 0.000 22.820 -0.320 ;
      POLYGON -0.400 -1.990 -0.400 0.000 -1.000 0.000 -1.000 1.350 -0.400 1.350 -0.400 3.280 -0.140 3.280 -0.140 -1.990 ;
      POLYGON 13.420 -4.485 13.420 0.000 11.620 0.000 11.620 -0.320 11.360 -0.320 11.360 0.000 10.060 0.000 10.060 -0.320 9.800 -0.320 9.800 1.670 10.060 1.670 10.060 1.350 11.360 1.350 11.360 1.670 11.620 1.670 11.620 1.350 13.420 1.350 13.420 6.630 13.680 6.630 13.680 -4.485 ;
      POLYGON 21.360 -4.755 21.360 0.000 18.000 0.000 18.000 -0.320 17.740 -0.320 17.740 0.000 16.440 0.000 16.440 -0.320 16.180 -0.320 16.180 0.000 14.880 0.000 14.880 -0.320 14.620 -0.320 14.620 1.670 14.880 1.670 14.880 1.350 16.180 1.350 16.180 1.670 16.440 1.670 16.440 1.350 17.740 1.350 17.740 1.670 18.000 1.670 18.000 1.350 19.300 1.350 19.300 1.670 19.560 1.670 19.560 1.350 21.360 1.350 21.360 6.790 21.620 6.790 21.620 -4.755 ;
      POLYGON 2.860 -4.160 2.860 0.000 1.060 0.000 1.060 -0.320 0.800 -0.320 0.800 1.670 1.060 1.670 1.060 1.350 2.860 1.350 2.860 6.865 3.120 6.865 3.120 -4.160 ;
      POLYGON 5.340 -3.585 5.340 0.000 4.320 0.000 4.320 -0.320 4.060 -0.320 4.060 1.670 4.320 1.670 4.320 1.350 5.340 1.350 5.340 6.865 5.600 6.865 5.600 -3.585 ;
      POLYGON 8.600 -3.820 8.600 0.000 6.800 0.000 6.800 -0.320 6.540 -0.320 6.540 1.670 6.800 1.670 6.800 1.350 8.600 1.350 8.600 6.865 8.860 6.865 8.860 -3.820 ;
      RECT 0.020 1.490 0.280 8.205 ;
      RECT 1.580 1.490 1.840 8.205 ;
      RECT 3.280 1.490 3.540 8.205 ;
      RECT 5.760 1.490 6.020 8.205 ;
      RECT 7.320 1.490 7.580 8.205 ;
      RECT 9.020 1.490 9.280 8.205 ;
      RECT 10.580 1.490 10.840 8.205 ;
      RECT 12.140 1.490 12.400 8.205 ;
      RECT 13.840 1.490 14.100 8.205 ;
      RECT 15.400 1.490 15.660 8.205 ;
      RECT 16.960 1.490 17.220 8.205 ;
      RECT 18.520 1.490 18.780 8.205 ;
      RECT 20.080 1.490 20.340 8.205 ;
      RECT 21.780 1.490 22.040 8.205 ;
      RECT 23.340 1.490 23.600 8.205 ;
      RECT 24.900 1.490 25.160 8.205 ;
      RECT 26.460 1.490 26.720 8.205 ;
      RECT 28.020 1.490 28.280 8.205 ;
      RECT 29.580 1.490 29.840 8.205 ;
      RECT 31.140 1.490 31.400 8.205 ;
      RECT 32.700 1.490 32.960 8.205 ;
      RECT 34.260 1.490 34.520 8.205 ;
  END
END driver

END LIBRARY
