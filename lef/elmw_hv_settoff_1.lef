# elmw_hv_settoff_1.lef, written by Magic's lef write through elmwatch.magic
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO elmw_hv_settoff_1
  CLASS CORE ;
  FOREIGN elmw_hv_settoff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 37.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE elmw_hv_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.945000 ;
    PORT
      LAYER Metal1 ;
        RECT 9.040 2.295 9.300 2.455 ;
        RECT 9.090 2.115 9.250 2.295 ;
        RECT 9.090 2.090 9.505 2.115 ;
        RECT 9.090 1.930 11.020 2.090 ;
        RECT 9.215 1.905 9.505 1.930 ;
        RECT 8.210 1.565 8.470 1.725 ;
        RECT 8.260 0.920 8.420 1.565 ;
        RECT 8.675 0.920 9.505 0.945 ;
        RECT 8.260 0.760 9.665 0.920 ;
        RECT 8.675 0.735 9.505 0.760 ;
      LAYER Metal2 ;
        RECT 9.245 0.695 9.475 2.155 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.855000 ;
    PORT
      LAYER Metal1 ;
        RECT 14.975 2.820 15.265 2.845 ;
        RECT 14.740 2.660 17.170 2.820 ;
        RECT 14.975 2.635 15.265 2.660 ;
        RECT 17.010 2.455 17.170 2.660 ;
        RECT 16.960 2.295 17.220 2.455 ;
        RECT 14.975 1.725 15.265 1.750 ;
        RECT 14.690 1.565 15.315 1.725 ;
        RECT 14.975 1.540 15.265 1.565 ;
        RECT 14.325 0.920 15.265 0.945 ;
        RECT 14.325 0.760 15.315 0.920 ;
        RECT 14.325 0.735 15.265 0.760 ;
      LAYER Metal2 ;
        RECT 15.005 0.695 15.235 2.885 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.544400 ;
    PORT
      LAYER Metal1 ;
        RECT 19.295 3.550 19.585 3.575 ;
        RECT 19.180 3.390 20.050 3.550 ;
        RECT 19.295 3.365 19.585 3.390 ;
        RECT 19.180 0.920 20.000 0.945 ;
        RECT 19.180 0.760 20.050 0.920 ;
        RECT 19.180 0.735 20.000 0.760 ;
      LAYER Metal2 ;
        RECT 19.325 0.695 19.555 3.615 ;
    END
  END Q
  PIN Error_SET
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.408000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 3.025 0.385 3.185 ;
        RECT 0.175 1.340 0.335 3.025 ;
        RECT 1.035 1.340 1.640 1.365 ;
        RECT 0.125 1.180 1.640 1.340 ;
        RECT 1.035 1.155 1.640 1.180 ;
    END
  END Error_SET
  PIN Error_SEU_bar
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.306000 ;
    PORT
      LAYER Metal1 ;
        RECT 37.360 3.025 37.620 3.185 ;
        RECT 37.410 2.845 37.570 3.025 ;
        RECT 37.055 2.820 37.570 2.845 ;
        RECT 36.995 2.660 37.570 2.820 ;
        RECT 37.055 2.635 37.345 2.660 ;
        RECT 36.550 1.340 37.345 1.365 ;
        RECT 36.550 1.180 37.620 1.340 ;
        RECT 36.550 1.155 37.345 1.180 ;
      LAYER Metal2 ;
        RECT 37.085 1.115 37.315 2.885 ;
    END
  END Error_SEU_bar
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 37.920 5.280 ;
        RECT 1.035 4.280 1.195 4.800 ;
        RECT 4.095 4.280 4.255 4.800 ;
        RECT 10.365 4.280 10.525 4.800 ;
        RECT 13.465 4.280 13.625 4.800 ;
        RECT 16.565 4.280 16.725 4.800 ;
        RECT 18.765 4.280 18.925 4.800 ;
        RECT 23.380 4.280 23.540 4.800 ;
        RECT 29.480 4.280 29.640 4.800 ;
        RECT 31.770 4.280 31.930 4.800 ;
        RECT 36.550 4.280 36.710 4.800 ;
        RECT 0.985 4.120 1.245 4.280 ;
        RECT 4.045 4.120 4.305 4.280 ;
        RECT 10.315 4.120 10.575 4.280 ;
        RECT 13.415 4.120 13.675 4.280 ;
        RECT 16.515 4.120 16.775 4.280 ;
        RECT 18.715 4.120 18.975 4.280 ;
        RECT 23.330 4.120 23.590 4.280 ;
        RECT 29.430 4.120 29.690 4.280 ;
        RECT 31.720 4.120 31.980 4.280 ;
        RECT 36.500 4.120 36.760 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.985 0.760 1.245 0.920 ;
        RECT 4.045 0.760 4.305 0.920 ;
        RECT 10.315 0.760 10.575 0.920 ;
        RECT 13.415 0.760 13.675 0.920 ;
        RECT 16.515 0.760 16.775 0.920 ;
        RECT 18.715 0.760 18.975 0.920 ;
        RECT 23.330 0.760 23.590 0.920 ;
        RECT 29.430 0.760 29.690 0.920 ;
        RECT 31.720 0.760 31.980 0.920 ;
        RECT 36.500 0.760 36.760 0.920 ;
        RECT 1.035 0.240 1.195 0.760 ;
        RECT 4.095 0.240 4.255 0.760 ;
        RECT 10.365 0.240 10.525 0.760 ;
        RECT 13.465 0.240 13.625 0.760 ;
        RECT 16.565 0.240 16.725 0.760 ;
        RECT 18.765 0.240 18.925 0.760 ;
        RECT 23.380 0.240 23.540 0.760 ;
        RECT 29.480 0.240 29.640 0.760 ;
        RECT 31.770 0.240 31.930 0.760 ;
        RECT 36.550 0.240 36.710 0.760 ;
        RECT 0.000 -0.240 37.920 0.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 12.095 4.280 12.385 4.305 ;
        RECT 22.655 4.280 22.945 4.305 ;
        RECT 6.505 4.120 10.080 4.280 ;
        RECT 6.505 3.940 6.665 4.120 ;
        RECT 6.335 3.915 6.665 3.940 ;
        RECT 9.920 3.915 10.080 4.120 ;
        RECT 10.810 4.120 12.905 4.280 ;
        RECT 21.180 4.120 23.095 4.280 ;
        RECT 10.810 3.915 10.970 4.120 ;
        RECT 12.095 4.095 12.385 4.120 ;
        RECT 13.055 3.915 13.345 3.940 ;
        RECT 18.815 3.915 19.105 3.940 ;
        RECT 21.180 3.915 21.340 4.120 ;
        RECT 22.655 4.095 22.945 4.120 ;
        RECT 21.695 3.915 21.985 3.940 ;
        RECT 26.495 3.915 26.785 3.940 ;
        RECT 28.415 3.915 28.705 3.940 ;
        RECT 32.255 3.915 32.545 3.940 ;
        RECT 3.650 3.755 6.665 3.915 ;
        RECT 6.920 3.755 9.665 3.915 ;
        RECT 9.920 3.755 10.970 3.915 ;
        RECT 11.225 3.755 13.625 3.915 ;
        RECT 14.740 3.755 19.340 3.915 ;
        RECT 20.350 3.755 21.340 3.915 ;
        RECT 21.595 3.755 32.790 3.915 ;
        RECT 1.535 3.550 1.825 3.575 ;
        RECT 3.650 3.550 3.810 3.755 ;
        RECT 6.335 3.730 6.625 3.755 ;
        RECT 4.415 3.550 4.705 3.575 ;
        RECT 5.375 3.550 5.665 3.575 ;
        RECT 1.480 3.390 3.810 3.550 ;
        RECT 4.095 3.390 6.665 3.550 ;
        RECT 1.535 3.365 1.825 3.390 ;
        RECT 4.415 3.365 4.705 3.390 ;
        RECT 5.375 3.365 5.665 3.390 ;
        RECT 2.495 3.185 2.785 3.210 ;
        RECT 3.455 3.185 3.745 3.210 ;
        RECT 6.505 3.185 6.665 3.390 ;
        RECT 1.480 3.025 2.980 3.185 ;
        RECT 3.185 3.025 3.810 3.185 ;
        RECT 6.455 3.025 6.715 3.185 ;
        RECT 1.480 2.820 1.640 3.025 ;
        RECT 2.495 3.000 2.785 3.025 ;
        RECT 0.590 2.660 1.640 2.820 ;
        RECT 3.235 2.820 3.810 3.025 ;
        RECT 3.235 2.660 5.475 2.820 ;
        RECT 0.590 2.455 0.750 2.660 ;
        RECT 1.535 2.455 1.825 2.480 ;
        RECT 4.415 2.455 4.705 2.480 ;
        RECT 5.315 2.455 5.475 2.660 ;
        RECT 6.920 2.455 7.080 3.755 ;
        RECT 8.735 3.550 9.025 3.575 ;
        RECT 9.505 3.550 9.665 3.755 ;
        RECT 11.225 3.550 11.385 3.755 ;
        RECT 13.055 3.730 13.345 3.755 ;
        RECT 14.740 3.550 14.900 3.755 ;
        RECT 18.815 3.730 19.105 3.755 ;
        RECT 20.350 3.550 20.510 3.755 ;
        RECT 21.695 3.730 21.985 3.755 ;
        RECT 26.495 3.730 26.785 3.755 ;
        RECT 28.415 3.730 28.705 3.755 ;
        RECT 32.255 3.730 32.545 3.755 ;
        RECT 22.175 3.550 22.465 3.575 ;
        RECT 25.535 3.550 25.825 3.575 ;
        RECT 27.455 3.550 27.745 3.575 ;
        RECT 30.335 3.550 30.625 3.575 ;
        RECT 31.775 3.550 32.065 3.575 ;
        RECT 32.735 3.550 33.025 3.575 ;
        RECT 7.335 3.390 9.250 3.550 ;
        RECT 9.505 3.390 11.385 3.550 ;
        RECT 11.640 3.390 14.900 3.550 ;
        RECT 15.155 3.390 18.510 3.550 ;
        RECT 20.300 3.390 20.560 3.550 ;
        RECT 21.960 3.390 26.060 3.550 ;
        RECT 27.240 3.390 30.625 3.550 ;
        RECT 7.335 3.185 7.495 3.390 ;
        RECT 8.675 3.365 9.025 3.390 ;
        RECT 8.675 3.185 8.835 3.365 ;
        RECT 9.695 3.185 9.985 3.210 ;
        RECT 10.655 3.185 10.945 3.210 ;
        RECT 7.285 3.025 7.545 3.185 ;
        RECT 7.795 3.025 8.055 3.185 ;
        RECT 8.625 3.025 8.885 3.185 ;
        RECT 9.455 3.025 10.080 3.185 ;
        RECT 10.365 3.025 11.435 3.185 ;
        RECT 0.540 2.295 0.800 2.455 ;
        RECT 1.480 2.295 3.030 2.455 ;
        RECT 3.600 2.295 4.865 2.455 ;
        RECT 5.265 2.295 5.525 2.455 ;
        RECT 6.505 2.295 7.130 2.455 ;
        RECT 1.535 2.270 1.825 2.295 ;
        RECT 4.415 2.270 4.705 2.295 ;
        RECT 6.505 2.090 6.665 2.295 ;
        RECT 1.430 1.930 6.665 2.090 ;
        RECT 2.820 1.725 2.980 1.930 ;
        RECT 6.335 1.725 6.625 1.750 ;
        RECT 2.770 1.565 3.030 1.725 ;
        RECT 5.910 1.565 7.130 1.725 ;
        RECT 6.335 1.540 6.625 1.565 ;
        RECT 2.495 1.340 2.785 1.365 ;
        RECT 3.455 1.340 3.745 1.365 ;
        RECT 5.375 1.340 5.665 1.365 ;
        RECT 7.335 1.340 7.495 3.025 ;
        RECT 7.845 2.820 8.005 3.025 ;
        RECT 9.695 3.000 9.985 3.025 ;
        RECT 10.655 3.000 10.945 3.025 ;
        RECT 11.640 2.820 11.800 3.390 ;
        RECT 12.575 3.185 12.865 3.210 ;
        RECT 15.155 3.185 16.005 3.390 ;
        RECT 12.005 3.025 12.905 3.185 ;
        RECT 14.275 3.025 14.535 3.185 ;
        RECT 15.105 3.025 16.005 3.185 ;
        RECT 17.375 3.025 17.635 3.185 ;
        RECT 17.885 3.025 18.145 3.185 ;
        RECT 12.575 3.000 12.865 3.025 ;
        RECT 14.325 2.845 14.485 3.025 ;
        RECT 15.455 3.000 15.745 3.025 ;
        RECT 12.095 2.820 12.385 2.845 ;
        RECT 14.015 2.820 14.485 2.845 ;
        RECT 7.845 2.660 11.800 2.820 ;
        RECT 12.055 2.660 12.905 2.820 ;
        RECT 13.465 2.660 14.485 2.820 ;
        RECT 7.845 1.340 8.005 2.660 ;
        RECT 9.920 2.455 10.080 2.660 ;
        RECT 12.055 2.635 12.385 2.660 ;
        RECT 12.055 2.455 12.215 2.635 ;
        RECT 13.465 2.455 13.625 2.660 ;
        RECT 14.015 2.635 14.305 2.660 ;
        RECT 8.210 2.295 8.470 2.455 ;
        RECT 9.870 2.295 10.130 2.455 ;
        RECT 11.590 2.295 12.215 2.455 ;
        RECT 12.695 2.295 13.625 2.455 ;
        RECT 14.690 2.295 16.725 2.455 ;
        RECT 8.260 2.090 8.420 2.295 ;
        RECT 12.575 2.090 12.865 2.115 ;
        RECT 14.740 2.090 14.900 2.295 ;
        RECT 8.260 1.930 8.835 2.090 ;
        RECT 12.055 1.930 14.120 2.090 ;
        RECT 14.325 1.930 14.900 2.090 ;
        RECT 16.565 2.090 16.725 2.295 ;
        RECT 17.425 2.090 17.585 3.025 ;
        RECT 16.565 1.930 17.585 2.090 ;
        RECT 17.935 2.090 18.095 3.025 ;
        RECT 18.350 2.455 18.510 3.390 ;
        RECT 22.175 3.365 22.465 3.390 ;
        RECT 25.535 3.365 25.825 3.390 ;
        RECT 27.455 3.365 27.745 3.390 ;
        RECT 30.335 3.365 30.625 3.390 ;
        RECT 30.910 3.390 32.375 3.550 ;
        RECT 32.630 3.390 36.710 3.550 ;
        RECT 21.215 3.185 21.505 3.210 ;
        RECT 22.655 3.185 22.945 3.210 ;
        RECT 28.415 3.185 28.705 3.210 ;
        RECT 30.400 3.185 30.560 3.365 ;
        RECT 30.910 3.185 31.070 3.390 ;
        RECT 31.775 3.365 32.065 3.390 ;
        RECT 32.630 3.365 33.025 3.390 ;
        RECT 32.630 3.185 32.790 3.365 ;
        RECT 33.215 3.185 33.505 3.210 ;
        RECT 20.350 3.025 21.755 3.185 ;
        RECT 22.470 3.025 23.095 3.185 ;
        RECT 28.020 3.025 28.920 3.185 ;
        RECT 30.350 3.025 30.610 3.185 ;
        RECT 30.860 3.025 31.120 3.185 ;
        RECT 32.580 3.025 32.840 3.185 ;
        RECT 33.090 3.025 33.720 3.185 ;
        RECT 18.815 2.820 19.105 2.845 ;
        RECT 20.350 2.820 20.510 3.025 ;
        RECT 21.215 3.000 21.505 3.025 ;
        RECT 21.695 2.820 21.985 2.845 ;
        RECT 22.520 2.820 23.095 3.025 ;
        RECT 28.415 3.000 28.705 3.025 ;
        RECT 30.910 2.820 31.070 3.025 ;
        RECT 33.140 3.000 33.505 3.025 ;
        RECT 33.140 2.820 33.300 3.000 ;
        RECT 18.765 2.660 20.510 2.820 ;
        RECT 20.765 2.660 22.170 2.820 ;
        RECT 22.520 2.660 24.400 2.820 ;
        RECT 18.815 2.635 19.340 2.660 ;
        RECT 19.180 2.455 19.340 2.635 ;
        RECT 20.765 2.455 20.925 2.660 ;
        RECT 21.695 2.635 21.985 2.660 ;
        RECT 18.300 2.295 18.560 2.455 ;
        RECT 19.130 2.295 19.390 2.455 ;
        RECT 20.715 2.295 20.975 2.455 ;
        RECT 21.180 2.295 24.035 2.455 ;
        RECT 18.815 2.090 19.105 2.115 ;
        RECT 21.180 2.090 21.340 2.295 ;
        RECT 24.240 2.090 24.400 2.660 ;
        RECT 24.655 2.660 31.070 2.820 ;
        RECT 31.325 2.660 33.300 2.820 ;
        RECT 24.655 2.455 24.815 2.660 ;
        RECT 25.535 2.455 25.825 2.480 ;
        RECT 27.455 2.455 27.745 2.480 ;
        RECT 29.925 2.455 30.085 2.660 ;
        RECT 31.325 2.455 31.485 2.660 ;
        RECT 32.255 2.455 32.545 2.480 ;
        RECT 36.550 2.455 36.710 3.390 ;
        RECT 24.605 2.295 24.865 2.455 ;
        RECT 25.435 2.295 26.060 2.455 ;
        RECT 26.775 2.295 27.815 2.455 ;
        RECT 29.875 2.295 30.135 2.455 ;
        RECT 31.275 2.295 31.535 2.455 ;
        RECT 32.165 2.295 32.790 2.455 ;
        RECT 36.550 2.295 37.205 2.455 ;
        RECT 25.535 2.270 25.825 2.295 ;
        RECT 27.455 2.270 27.745 2.295 ;
        RECT 32.255 2.270 32.545 2.295 ;
        RECT 17.935 1.930 19.340 2.090 ;
        RECT 20.350 1.930 21.340 2.090 ;
        RECT 21.545 1.930 23.985 2.090 ;
        RECT 24.240 1.930 35.040 2.090 ;
        RECT 8.675 1.725 8.835 1.930 ;
        RECT 12.575 1.905 12.865 1.930 ;
        RECT 13.055 1.725 13.345 1.750 ;
        RECT 14.325 1.725 14.485 1.930 ;
        RECT 17.425 1.725 17.585 1.930 ;
        RECT 18.815 1.905 19.105 1.930 ;
        RECT 20.350 1.725 20.510 1.930 ;
        RECT 22.175 1.725 22.465 1.750 ;
        RECT 23.825 1.725 23.985 1.930 ;
        RECT 8.675 1.565 10.525 1.725 ;
        RECT 11.590 1.565 14.485 1.725 ;
        RECT 15.795 1.565 17.170 1.725 ;
        RECT 10.365 1.365 10.525 1.565 ;
        RECT 13.055 1.540 13.345 1.565 ;
        RECT 8.735 1.340 9.025 1.365 ;
        RECT 9.695 1.340 9.985 1.365 ;
        RECT 10.365 1.340 10.945 1.365 ;
        RECT 12.575 1.340 12.865 1.365 ;
        RECT 14.015 1.340 14.305 1.365 ;
        RECT 15.455 1.340 15.745 1.365 ;
        RECT 1.845 1.180 2.105 1.340 ;
        RECT 2.355 1.180 2.980 1.340 ;
        RECT 3.185 1.180 3.810 1.340 ;
        RECT 5.315 1.180 6.715 1.340 ;
        RECT 7.285 1.180 7.545 1.340 ;
        RECT 7.795 1.180 8.055 1.340 ;
        RECT 8.625 1.180 9.250 1.340 ;
        RECT 9.455 1.180 10.080 1.340 ;
        RECT 10.365 1.180 11.435 1.340 ;
        RECT 12.005 1.180 12.905 1.340 ;
        RECT 13.910 1.180 14.535 1.340 ;
        RECT 15.105 1.180 16.005 1.340 ;
        RECT 1.895 0.945 2.055 1.180 ;
        RECT 2.495 1.155 2.785 1.180 ;
        RECT 3.455 1.155 3.745 1.180 ;
        RECT 5.375 1.155 5.665 1.180 ;
        RECT 8.735 1.155 9.025 1.180 ;
        RECT 9.695 1.155 9.985 1.180 ;
        RECT 10.655 1.155 10.945 1.180 ;
        RECT 12.575 1.155 12.865 1.180 ;
        RECT 14.015 1.155 14.305 1.180 ;
        RECT 15.455 1.155 15.745 1.180 ;
        RECT 1.535 0.920 2.055 0.945 ;
        RECT 1.480 0.760 2.055 0.920 ;
        RECT 17.010 0.920 17.170 1.565 ;
        RECT 17.425 1.565 20.510 1.725 ;
        RECT 20.765 1.565 23.145 1.725 ;
        RECT 23.825 1.565 32.790 1.725 ;
        RECT 17.425 1.340 17.585 1.565 ;
        RECT 18.815 1.340 19.105 1.365 ;
        RECT 20.765 1.340 20.925 1.565 ;
        RECT 22.175 1.540 22.465 1.565 ;
        RECT 22.655 1.340 22.945 1.365 ;
        RECT 26.495 1.340 26.785 1.365 ;
        RECT 28.415 1.340 28.705 1.365 ;
        RECT 31.775 1.340 32.065 1.365 ;
        RECT 32.630 1.340 32.790 1.565 ;
        RECT 33.215 1.340 33.505 1.365 ;
        RECT 17.375 1.180 17.635 1.340 ;
        RECT 17.885 1.180 20.925 1.340 ;
        RECT 21.960 1.180 23.095 1.340 ;
        RECT 25.850 1.180 26.985 1.340 ;
        RECT 28.020 1.180 28.920 1.340 ;
        RECT 30.350 1.180 30.610 1.340 ;
        RECT 30.860 1.180 32.375 1.340 ;
        RECT 32.580 1.180 32.840 1.340 ;
        RECT 33.090 1.180 33.720 1.340 ;
        RECT 17.935 0.920 18.095 1.180 ;
        RECT 18.815 1.155 19.105 1.180 ;
        RECT 22.655 1.155 22.945 1.180 ;
        RECT 26.495 1.155 26.785 1.180 ;
        RECT 28.415 1.155 28.705 1.180 ;
        RECT 30.400 0.945 30.560 1.180 ;
        RECT 31.775 1.155 32.065 1.180 ;
        RECT 32.630 0.945 32.790 1.180 ;
        RECT 33.215 1.155 33.505 1.180 ;
        RECT 21.215 0.920 21.505 0.945 ;
        RECT 17.010 0.760 18.145 0.920 ;
        RECT 21.130 0.760 21.755 0.920 ;
        RECT 24.190 0.760 26.620 0.920 ;
        RECT 1.535 0.735 1.825 0.760 ;
        RECT 21.215 0.735 21.505 0.760 ;
        RECT 30.335 0.735 30.625 0.945 ;
        RECT 32.630 0.920 33.025 0.945 ;
        RECT 32.580 0.760 33.300 0.920 ;
        RECT 32.735 0.735 33.025 0.760 ;
      LAYER Metal2 ;
        RECT 1.565 0.695 1.795 3.615 ;
        RECT 2.525 1.115 2.755 3.250 ;
        RECT 3.485 1.115 3.715 3.250 ;
        RECT 4.445 2.230 4.675 3.615 ;
        RECT 5.405 1.115 5.635 3.615 ;
        RECT 6.365 1.500 6.595 3.980 ;
        RECT 8.765 1.115 8.995 3.615 ;
        RECT 9.725 1.115 9.955 3.250 ;
        RECT 10.685 1.115 10.915 3.250 ;
        RECT 12.125 2.595 12.355 4.345 ;
        RECT 12.605 1.115 12.835 3.250 ;
        RECT 13.085 1.500 13.315 3.980 ;
        RECT 14.045 1.115 14.275 2.885 ;
        RECT 15.485 1.115 15.715 3.250 ;
        RECT 18.845 2.595 19.075 3.980 ;
        RECT 18.845 1.115 19.075 2.155 ;
        RECT 21.245 0.695 21.475 3.250 ;
        RECT 21.725 2.595 21.955 3.980 ;
        RECT 22.205 1.500 22.435 3.615 ;
        RECT 22.685 1.115 22.915 4.345 ;
        RECT 25.565 2.230 25.795 3.615 ;
        RECT 26.525 1.115 26.755 3.980 ;
        RECT 27.485 2.230 27.715 3.615 ;
        RECT 28.445 1.115 28.675 3.980 ;
        RECT 30.365 0.695 30.595 3.615 ;
        RECT 31.805 1.115 32.035 3.615 ;
        RECT 32.285 2.230 32.515 3.980 ;
        RECT 32.765 0.695 32.995 3.615 ;
        RECT 33.245 1.115 33.475 3.250 ;
  END
END elmw_hv_settoff_1
END LIBRARY

