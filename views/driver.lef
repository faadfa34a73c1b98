# written from the GDS of driver by python -m shunt_tiles.driver.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO driver
  CLASS BLOCK ;
  FOREIGN driver ;
  ORIGIN 2.150 6.850 ;
  SIZE 48.980 BY 15.610 ;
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
        RECT 45.680 0.000 46.080 1.350 ;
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
        RECT -1.400 -6.250 -0.800 -5.050 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -1.200 -5.855 45.880 -5.445 ;
      RECT 0.065 -1.930 0.235 0.020 ;
      RECT 0.845 -1.930 1.015 0.020 ;
      RECT 2.545 -4.150 2.715 0.020 ;
      RECT 3.325 -4.150 3.495 0.020 ;
      RECT 5.805 -3.735 5.975 0.020 ;
      RECT 6.585 -3.735 6.755 0.020 ;
      RECT 7.365 -3.735 7.535 0.020 ;
      RECT 10.625 -3.365 10.795 0.020 ;
      RECT 11.405 -3.365 11.575 0.020 ;
      RECT 12.185 -3.365 12.355 0.020 ;
      RECT 12.965 -3.365 13.135 0.020 ;
      RECT 13.745 -3.365 13.915 0.020 ;
      RECT 17.785 -3.750 17.955 0.020 ;
      RECT 18.565 -3.750 18.735 0.020 ;
      RECT 19.345 -3.750 19.515 0.020 ;
      RECT 20.125 -3.750 20.295 0.020 ;
      RECT 20.905 -3.750 21.075 0.020 ;
      RECT 21.685 -3.750 21.855 0.020 ;
      RECT 22.465 -3.750 22.635 0.020 ;
      RECT 28.845 -4.415 29.015 0.020 ;
      RECT 29.625 -4.415 29.795 0.020 ;
      RECT 30.405 -4.415 30.575 0.020 ;
      RECT 31.185 -4.415 31.355 0.020 ;
      RECT 31.965 -4.415 32.135 0.020 ;
      RECT 32.745 -4.415 32.915 0.020 ;
      RECT 33.525 -4.415 33.695 0.020 ;
      RECT 34.305 -4.415 34.475 0.020 ;
      RECT 35.085 -4.415 35.255 0.020 ;
      RECT -0.275 -2.350 1.355 -2.180 ;
      RECT -0.275 -2.180 -0.105 0.270 ;
      RECT 1.185 -2.180 1.355 0.270 ;
      RECT -0.275 0.270 1.355 0.440 ;
      RECT 2.205 -4.570 3.835 -4.400 ;
      RECT 2.205 -4.400 2.375 0.270 ;
      RECT 3.665 -4.400 3.835 0.270 ;
      RECT 2.205 0.270 3.835 0.440 ;
      RECT 5.465 -4.155 7.875 -3.985 ;
      RECT 5.465 -3.985 5.635 0.270 ;
      RECT 7.705 -3.985 7.875 0.270 ;
      RECT 5.465 0.270 7.875 0.440 ;
      RECT 10.285 -3.785 14.255 -3.615 ;
      RECT 10.285 -3.615 10.455 0.270 ;
      RECT 14.085 -3.615 14.255 0.270 ;
      RECT 10.285 0.270 14.255 0.440 ;
      RECT 17.445 -4.170 22.975 -4.000 ;
      RECT 17.445 -4.000 17.615 0.270 ;
      RECT 22.805 -4.000 22.975 0.270 ;
      RECT 17.445 0.270 22.975 0.440 ;
      RECT 28.505 -4.835 35.595 -4.665 ;
      RECT 28.505 -4.665 28.675 0.270 ;
      RECT 35.425 -4.665 35.595 0.270 ;
      RECT 28.505 0.270 35.595 0.440 ;
      RECT 5.805 1.330 5.975 6.200 ;
      RECT 6.585 1.330 6.755 6.200 ;
      RECT 7.365 1.330 7.535 6.200 ;
      RECT 8.145 1.330 8.315 6.200 ;
      RECT 8.925 1.330 9.095 6.200 ;
      RECT 17.785 1.330 17.955 6.220 ;
      RECT 18.565 1.330 18.735 6.220 ;
      RECT 19.345 1.330 19.515 6.220 ;
      RECT 20.125 1.330 20.295 6.220 ;
      RECT 20.905 1.330 21.075 6.220 ;
      RECT 21.685 1.330 21.855 6.220 ;
      RECT 22.465 1.330 22.635 6.220 ;
      RECT 23.245 1.330 23.415 6.220 ;
      RECT 24.025 1.330 24.195 6.220 ;
      RECT 24.805 1.330 24.975 6.220 ;
      RECT 25.585 1.330 25.755 6.220 ;
      RECT 26.365 1.330 26.535 6.220 ;
      RECT 27.145 1.330 27.315 6.220 ;
      RECT 28.845 1.330 29.015 6.320 ;
      RECT 29.625 1.330 29.795 6.320 ;
      RECT 30.405 1.330 30.575 6.320 ;
      RECT 31.185 1.330 31.355 6.320 ;
      RECT 31.965 1.330 32.135 6.320 ;
      RECT 32.745 1.330 32.915 6.320 ;
      RECT 33.525 1.330 33.695 6.320 ;
      RECT 34.305 1.330 34.475 6.320 ;
      RECT 35.085 1.330 35.255 6.320 ;
      RECT 35.865 1.330 36.035 6.320 ;
      RECT 36.645 1.330 36.815 6.320 ;
      RECT 37.425 1.330 37.595 6.320 ;
      RECT 38.205 1.330 38.375 6.320 ;
      RECT 38.985 1.330 39.155 6.320 ;
      RECT 39.765 1.330 39.935 6.320 ;
      RECT 40.545 1.330 40.715 6.320 ;
      RECT 41.325 1.330 41.495 6.320 ;
      RECT 42.105 1.330 42.275 6.320 ;
      RECT 42.885 1.330 43.055 6.320 ;
      RECT 43.665 1.330 43.835 6.320 ;
      RECT 44.445 1.330 44.615 6.320 ;
      RECT 0.065 1.330 0.235 6.340 ;
      RECT 0.845 1.330 1.015 6.340 ;
      RECT 10.625 1.330 10.795 6.340 ;
      RECT 11.405 1.330 11.575 6.340 ;
      RECT 12.185 1.330 12.355 6.340 ;
      RECT 12.965 1.330 13.135 6.340 ;
      RECT 13.745 1.330 13.915 6.340 ;
      RECT 14.525 1.330 14.695 6.340 ;
      RECT 15.305 1.330 15.475 6.340 ;
      RECT 16.085 1.330 16.255 6.340 ;
      RECT 2.545 1.330 2.715 6.370 ;
      RECT 3.325 1.330 3.495 6.370 ;
      RECT 4.105 1.330 4.275 6.370 ;
      RECT 5.465 0.910 9.435 1.080 ;
      RECT 5.465 1.080 5.635 6.450 ;
      RECT 9.265 1.080 9.435 6.450 ;
      RECT 5.465 6.450 9.435 6.620 ;
      RECT 17.445 0.910 27.655 1.080 ;
      RECT 17.445 1.080 17.615 6.470 ;
      RECT 27.485 1.080 27.655 6.470 ;
      RECT 17.445 6.470 27.655 6.640 ;
      RECT 28.505 0.910 44.955 1.080 ;
      RECT 28.505 1.080 28.675 6.570 ;
      RECT 44.785 1.080 44.955 6.570 ;
      RECT 28.505 6.570 44.955 6.740 ;
      RECT -0.275 0.910 1.355 1.080 ;
      RECT -0.275 1.080 -0.105 6.590 ;
      RECT 1.185 1.080 1.355 6.590 ;
      RECT -0.275 6.590 1.355 6.760 ;
      RECT 10.285 0.910 16.595 1.080 ;
      RECT 10.285 1.080 10.455 6.590 ;
      RECT 16.425 1.080 16.595 6.590 ;
      RECT 10.285 6.590 16.595 6.760 ;
      RECT 2.205 0.910 4.615 1.080 ;
      RECT 2.205 1.080 2.375 6.620 ;
      RECT 4.445 1.080 4.615 6.620 ;
      RECT 2.205 6.620 4.615 6.790 ;
      RECT -1.200 7.400 45.880 7.810 ;
    LAYER met1 ;
      POLYGON 28.380 -4.910 28.380 -4.590 28.640 -4.590 28.640 -4.635 34.925 -4.635 34.925 -4.865 28.640 -4.865 28.640 -4.910 ;
      POLYGON 2.080 -4.645 2.080 -4.325 2.340 -4.325 2.340 -4.370 3.165 -4.370 3.165 -4.600 2.340 -4.600 2.340 -4.645 ;
      POLYGON 17.320 -4.245 17.320 -3.925 17.580 -3.925 17.580 -3.970 22.305 -3.970 22.305 -4.200 17.580 -4.200 17.580 -4.245 ;
      POLYGON 5.340 -4.230 5.340 -3.910 5.600 -3.910 5.600 -3.955 7.205 -3.955 7.205 -4.185 5.600 -4.185 5.600 -4.230 ;
      POLYGON 10.160 -3.860 10.160 -3.540 10.420 -3.540 10.420 -3.585 13.585 -3.585 13.585 -3.815 10.420 -3.815 10.420 -3.860 ;
      POLYGON -0.400 -2.425 -0.400 -2.105 -0.140 -2.105 -0.140 -2.150 0.685 -2.150 0.685 -2.380 -0.140 -2.380 -0.140 -2.425 ;
      RECT 0.020 -2.010 0.280 0.000 ;
      RECT 0.800 -1.910 1.060 0.000 ;
      RECT 2.500 -4.230 2.760 0.000 ;
      RECT 3.280 -4.130 3.540 0.000 ;
      RECT 5.760 -3.815 6.020 0.000 ;
      RECT 6.540 -3.715 6.800 0.000 ;
      RECT 7.320 -3.815 7.580 0.000 ;
      RECT 10.580 -3.445 10.840 0.000 ;
      RECT 11.360 -3.345 11.620 0.000 ;
      RECT 12.140 -3.445 12.400 0.000 ;
      RECT 12.920 -3.345 13.180 0.000 ;
      RECT 13.700 -3.445 13.960 0.000 ;
      RECT 17.740 -3.830 18.000 0.000 ;
      RECT 18.520 -3.730 18.780 0.000 ;
      RECT 19.300 -3.830 19.560 0.000 ;
      RECT 20.080 -3.730 20.340 0.000 ;
      RECT 20.860 -3.830 21.120 0.000 ;
      RECT 21.640 -3.730 21.900 0.000 ;
      RECT 22.420 -3.830 22.680 0.000 ;
      POLYGON -0.800 -6.250 -0.800 -5.050 -1.260 -5.050 -1.260 0.000 -0.560 0.000 -0.560 -5.050 1.220 -5.050 1.220 0.000 1.920 0.000 1.920 -5.050 4.480 -5.050 4.480 0.000 5.180 0.000 5.180 -5.050 9.300 -5.050 9.300 0.000 10.000 0.000 10.000 -5.050 16.460 -5.050 16.460 0.000 17.160 0.000 17.160 -5.050 27.520 -5.050 27.520 0.000 28.220 0.000 28.220 -5.050 46.080 -5.050 46.080 -6.250 ;
      RECT 28.800 -4.495 29.060 0.000 ;
      RECT 29.580 -4.395 29.840 0.000 ;
      RECT 30.360 -4.495 30.620 0.000 ;
      RECT 31.140 -4.395 31.400 0.000 ;
      RECT 31.920 -4.495 32.180 0.000 ;
      RECT 32.700 -4.395 32.960 0.000 ;
      RECT 33.480 -4.495 33.740 0.000 ;
      RECT 34.260 -4.395 34.520 0.000 ;
      RECT 35.040 -4.495 35.300 0.000 ;
      RECT -0.400 0.240 0.685 1.110 ;
      RECT 2.080 0.240 3.945 1.110 ;
      RECT 5.340 0.240 8.765 1.110 ;
      RECT 10.160 0.240 15.925 1.110 ;
      RECT 17.320 0.240 26.985 1.110 ;
      RECT 28.380 0.240 44.285 1.110 ;
      RECT 6.540 1.350 6.800 6.180 ;
      RECT 8.100 1.350 8.360 6.180 ;
      RECT 18.520 1.350 18.780 6.200 ;
      RECT 20.080 1.350 20.340 6.200 ;
      RECT 21.640 1.350 21.900 6.200 ;
      RECT 23.200 1.350 23.460 6.200 ;
      RECT 24.760 1.350 25.020 6.200 ;
      RECT 26.320 1.350 26.580 6.200 ;
      RECT 5.760 1.350 6.020 6.280 ;
      RECT 7.320 1.350 7.580 6.280 ;
      RECT 8.880 1.350 9.140 6.280 ;
      RECT 17.740 1.350 18.000 6.300 ;
      RECT 19.300 1.350 19.560 6.300 ;
      RECT 20.860 1.350 21.120 6.300 ;
      RECT 22.420 1.350 22.680 6.300 ;
      RECT 23.980 1.350 24.240 6.300 ;
      RECT 25.540 1.350 25.800 6.300 ;
      RECT 27.100 1.350 27.360 6.300 ;
      RECT 29.580 1.350 29.840 6.300 ;
      RECT 31.140 1.350 31.400 6.300 ;
      RECT 32.700 1.350 32.960 6.300 ;
      RECT 34.260 1.350 34.520 6.300 ;
      RECT 35.820 1.350 36.080 6.300 ;
      RECT 37.380 1.350 37.640 6.300 ;
      RECT 38.940 1.350 39.200 6.300 ;
      RECT 40.500 1.350 40.760 6.300 ;
      RECT 42.060 1.350 42.320 6.300 ;
      RECT 43.620 1.350 43.880 6.300 ;
      RECT 0.800 1.350 1.060 6.320 ;
      RECT 11.360 1.350 11.620 6.320 ;
      RECT 12.920 1.350 13.180 6.320 ;
      RECT 14.480 1.350 14.740 6.320 ;
      RECT 16.040 1.350 16.300 6.320 ;
      RECT 3.280 1.350 3.540 6.350 ;
      RECT 28.800 1.350 29.060 6.400 ;
      RECT 30.360 1.350 30.620 6.400 ;
      RECT 31.920 1.350 32.180 6.400 ;
      RECT 33.480 1.350 33.740 6.400 ;
      RECT 35.040 1.350 35.300 6.400 ;
      RECT 36.600 1.350 36.860 6.400 ;
      RECT 38.160 1.350 38.420 6.400 ;
      RECT 39.720 1.350 39.980 6.400 ;
      RECT 41.280 1.350 41.540 6.400 ;
      RECT 42.840 1.350 43.100 6.400 ;
      RECT 44.400 1.350 44.660 6.400 ;
      RECT 0.020 1.350 0.280 6.420 ;
      RECT 10.580 1.350 10.840 6.420 ;
      RECT 12.140 1.350 12.400 6.420 ;
      RECT 13.700 1.350 13.960 6.420 ;
      RECT 15.260 1.350 15.520 6.420 ;
      RECT 2.500 1.350 2.760 6.450 ;
      RECT 4.060 1.350 4.320 6.450 ;
      POLYGON 5.340 6.375 5.340 6.695 5.600 6.695 5.600 6.650 8.765 6.650 8.765 6.420 5.600 6.420 5.600 6.375 ;
      POLYGON 17.320 6.395 17.320 6.715 17.580 6.715 17.580 6.670 26.985 6.670 26.985 6.440 17.580 6.440 17.580 6.395 ;
      POLYGON 28.380 6.495 28.380 6.815 28.640 6.815 28.640 6.770 44.285 6.770 44.285 6.540 28.640 6.540 28.640 6.495 ;
      POLYGON -0.400 6.515 -0.400 6.835 -0.140 6.835 -0.140 6.790 0.685 6.790 0.685 6.560 -0.140 6.560 -0.140 6.515 ;
      POLYGON 10.160 6.515 10.160 6.835 10.420 6.835 10.420 6.790 15.925 6.790 15.925 6.560 10.420 6.560 10.420 6.515 ;
      POLYGON 2.080 6.545 2.080 6.865 2.340 6.865 2.340 6.820 3.945 6.820 3.945 6.590 2.340 6.590 2.340 6.545 ;
      POLYGON -1.260 1.350 -1.260 7.005 -0.800 7.005 -0.800 8.205 46.080 8.205 46.080 7.005 28.220 7.005 28.220 1.350 27.520 1.350 27.520 7.005 17.160 7.005 17.160 1.350 16.460 1.350 16.460 7.005 10.000 7.005 10.000 1.350 9.300 1.350 9.300 7.005 5.180 7.005 5.180 1.350 4.480 1.350 4.480 7.005 1.920 7.005 1.920 1.350 1.220 1.350 1.220 7.005 -0.560 7.005 -0.560 1.350 ;
    LAYER met2 ;
      RECT 0.020 -6.250 0.280 -0.140 ;
      RECT 2.500 -6.250 2.760 -0.140 ;
      RECT 5.760 -6.250 6.020 -0.140 ;
      RECT 7.320 -6.250 7.580 -0.140 ;
      RECT 10.580 -6.250 10.840 -0.140 ;
      RECT 12.140 -6.250 12.400 -0.140 ;
      RECT 13.700 -6.250 13.960 -0.140 ;
      RECT 17.740 -6.250 18.000 -0.140 ;
      RECT 19.300 -6.250 19.560 -0.140 ;
      RECT 20.860 -6.250 21.120 -0.140 ;
      RECT 22.420 -6.250 22.680 -0.140 ;
      RECT 28.800 -6.250 29.060 -0.140 ;
      RECT 30.360 -6.250 30.620 -0.140 ;
      RECT 31.920 -6.250 32.180 -0.140 ;
      RECT 33.480 -6.250 33.740 -0.140 ;
      RECT 35.040 -6.250 35.300 -0.140 ;
      POLYGON 29.580 -0.320 29.580 1.670 29.840 1.670 29.840 1.350 31.140 1.350 31.140 1.670 31.400 1.670 31.400 1.350 32.700 1.350 32.700 1.670 32.960 1.670 32.960 1.350 34.260 1.350 34.260 1.670 34.520 1.670 34.520 1.350 35.820 1.350 35.820 1.670 36.080 1.670 36.080 1.350 37.380 1.350 37.380 1.670 37.640 1.670 37.640 1.350 38.940 1.350 38.940 1.670 39.200 1.670 39.200 1.350 40.500 1.350 40.500 1.670 40.760 1.670 40.760 1.350 42.060 1.350 42.060 1.670 42.320 1.670 42.320 1.350 43.620 1.350 43.620 1.670 43.880 1.670 43.880 1.350 45.680 1.350 45.680 0.000 34.520 0.000 34.520 -0.320 34.260 -0.320 34.260 0.000 32.960 0.000 32.960 -0.320 32.700 -0.320 32.700 0.000 31.400 0.000 31.400 -0.320 31.140 -0.320 31.140 0.000 29.840 0.000 29.840 -0.320 ;
      POLYGON 5.340 -4.230 5.340 0.000 3.540 0.000 3.540 -0.320 3.280 -0.320 3.280 1.670 3.540 1.670 3.540 1.350 5.340 1.350 5.340 6.695 5.600 6.695 5.600 -4.230 ;
      POLYGON 17.320 -4.245 17.320 0.000 13.180 0.000 13.180 -0.320 12.920 -0.320 12.920 0.000 11.620 0.000 11.620 -0.320 11.360 -0.320 11.360 1.670 11.620 1.670 11.620 1.350 12.920 1.350 12.920 1.670 13.180 1.670 13.180 1.350 14.480 1.350 14.480 1.670 14.740 1.670 14.740 1.350 16.040 1.350 16.040 1.670 16.300 1.670 16.300 1.350 17.320 1.350 17.320 6.715 17.580 6.715 17.580 -4.245 ;
      POLYGON 28.380 -4.910 28.380 0.000 21.900 0.000 21.900 -0.320 21.640 -0.320 21.640 0.000 20.340 0.000 20.340 -0.320 20.080 -0.320 20.080 0.000 18.780 0.000 18.780 -0.320 18.520 -0.320 18.520 1.670 18.780 1.670 18.780 1.350 20.080 1.350 20.080 1.670 20.340 1.670 20.340 1.350 21.640 1.350 21.640 1.670 21.900 1.670 21.900 1.350 23.200 1.350 23.200 1.670 23.460 1.670 23.460 1.350 24.760 1.350 24.760 1.670 25.020 1.670 25.020 1.350 26.320 1.350 26.320 1.670 26.580 1.670 26.580 1.350 28.380 1.350 28.380 6.815 28.640 6.815 28.640 -4.910 ;
      POLYGON -0.400 -2.425 -0.400 0.000 -1.000 0.000 -1.000 1.350 -0.400 1.350 -0.400 6.835 -0.140 6.835 -0.140 -2.425 ;
      POLYGON 10.160 -3.860 10.160 0.000 6.800 0.000 6.800 -0.320 6.540 -0.320 6.540 1.670 6.800 1.670 6.800 1.350 8.100 1.350 8.100 1.670 8.360 1.670 8.360 1.350 10.160 1.350 10.160 6.835 10.420 6.835 10.420 -3.860 ;
      POLYGON 2.080 -4.645 2.080 0.000 1.060 0.000 1.060 -0.320 0.800 -0.320 0.800 1.670 1.060 1.670 1.060 1.350 2.080 1.350 2.080 6.865 2.340 6.865 2.340 -4.645 ;
      RECT 0.020 1.490 0.280 8.205 ;
      RECT 2.500 1.490 2.760 8.205 ;
      RECT 4.060 1.490 4.320 8.205 ;
      RECT 5.760 1.490 6.020 8.205 ;
      RECT 7.320 1.490 7.580 8.205 ;
      RECT 8.880 1.490 9.140 8.205 ;
      RECT 10.580 1.490 10.840 8.205 ;
      RECT 12.140 1.490 12.400 8.205 ;
      RECT 13.700 1.490 13.960 8.205 ;
      RECT 15.260 1.490 15.520 8.205 ;
      RECT 17.740 1.490 18.000 8.205 ;
      RECT 19.300 1.490 19.560 8.205 ;
      RECT 20.860 1.490 21.120 8.205 ;
      RECT 22.420 1.490 22.680 8.205 ;
      RECT 23.980 1.490 24.240 8.205 ;
      RECT 25.540 1.490 25.800 8.205 ;
      RECT 27.100 1.490 27.360 8.205 ;
      RECT 28.800 1.490 29.060 8.205 ;
      RECT 30.360 1.490 30.620 8.205 ;
      RECT 31.920 1.490 32.180 8.205 ;
      RECT 33.480 1.490 33.740 8.205 ;
      RECT 35.040 1.490 35.300 8.205 ;
      RECT 36.600 1.490 36.860 8.205 ;
      RECT 38.160 1.490 38.420 8.205 ;
      RECT 39.720 1.490 39.980 8.205 ;
      RECT 41.280 1.490 41.540 8.205 ;
      RECT 42.840 1.490 43.100 8.205 ;
      RECT 44.400 1.490 44.660 8.205 ;
  END
END driver

END LIBRARY
