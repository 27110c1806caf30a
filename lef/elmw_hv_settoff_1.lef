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
    ANTENNAGATEAREA 0.405000 ;
    ANTENNADIFFAREA 0.744000 ;
    PORT
      LAYER Metal1 ;
        RECT 12.485 3.915 13.060 4.305 ;
        RECT 12.485 3.755 13.890 3.915 ;
        RECT 13.730 3.575 13.890 3.755 ;
        RECT 13.730 3.550 14.305 3.575 ;
        RECT 13.730 3.390 14.815 3.550 ;
        RECT 14.015 3.365 14.305 3.390 ;
        RECT 12.575 3.185 12.865 3.210 ;
        RECT 14.655 3.185 14.815 3.390 ;
        RECT 12.435 3.025 13.060 3.185 ;
        RECT 14.605 3.025 14.865 3.185 ;
        RECT 12.575 3.000 12.865 3.025 ;
        RECT 12.575 2.455 12.865 2.480 ;
        RECT 11.510 2.295 13.060 2.455 ;
        RECT 12.575 2.270 12.865 2.295 ;
        RECT 14.015 1.340 14.305 1.365 ;
        RECT 13.730 1.180 14.355 1.340 ;
        RECT 14.015 1.155 14.305 1.180 ;
      LAYER Metal2 ;
        RECT 12.605 2.230 12.835 4.345 ;
        RECT 14.045 1.115 14.275 3.615 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.675000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.540 1.565 1.195 1.725 ;
        RECT 1.035 1.365 1.195 1.565 ;
        RECT 1.035 1.155 1.640 1.365 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.837200 ;
    PORT
      LAYER Metal1 ;
        RECT 22.175 3.550 22.465 3.575 ;
        RECT 21.710 3.390 22.880 3.550 ;
        RECT 22.175 3.365 22.465 3.390 ;
        RECT 21.710 1.180 22.335 1.340 ;
        RECT 22.175 0.945 22.335 1.180 ;
        RECT 22.175 0.735 22.880 0.945 ;
      LAYER Metal2 ;
        RECT 22.205 0.695 22.435 3.615 ;
    END
  END Q
  PIN Error_SET
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.200000 ;
    ANTENNADIFFAREA 0.408000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 3.185 2.785 3.210 ;
        RECT 2.355 3.025 2.980 3.185 ;
        RECT 2.405 2.820 2.980 3.025 ;
        RECT 2.405 2.660 4.645 2.820 ;
        RECT 4.485 2.455 4.645 2.660 ;
        RECT 4.435 2.295 4.695 2.455 ;
        RECT 2.355 1.180 2.615 1.340 ;
        RECT 2.405 0.945 2.565 1.180 ;
        RECT 1.895 0.920 2.785 0.945 ;
        RECT 1.895 0.760 2.980 0.920 ;
        RECT 1.895 0.735 2.785 0.760 ;
      LAYER Metal2 ;
        RECT 2.525 0.695 2.755 3.250 ;
    END
  END Error_SET
  PIN Error_SEU_bar
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.828000 ;
    ANTENNADIFFAREA 0.765000 ;
    PORT
      LAYER Metal1 ;
        RECT 24.095 3.185 24.385 3.210 ;
        RECT 28.895 3.185 29.185 3.210 ;
        RECT 24.010 3.025 25.460 3.185 ;
        RECT 24.095 3.000 24.385 3.025 ;
        RECT 25.300 2.820 25.460 3.025 ;
        RECT 27.965 3.025 29.650 3.185 ;
        RECT 27.965 2.820 28.125 3.025 ;
        RECT 28.895 3.000 29.185 3.025 ;
        RECT 25.300 2.660 28.125 2.820 ;
        RECT 22.125 2.295 22.385 2.455 ;
        RECT 22.175 2.090 22.335 2.295 ;
        RECT 24.095 2.090 24.385 2.115 ;
        RECT 21.270 1.930 24.600 2.090 ;
        RECT 21.270 1.725 21.430 1.930 ;
        RECT 24.095 1.905 24.385 1.930 ;
        RECT 21.220 1.565 21.480 1.725 ;
        RECT 29.390 1.180 29.650 1.340 ;
        RECT 29.440 0.945 29.600 1.180 ;
        RECT 28.855 0.735 29.600 0.945 ;
      LAYER Metal2 ;
        RECT 24.125 1.865 24.355 3.250 ;
        RECT 28.925 0.695 29.155 3.250 ;
    END
  END Error_SEU_bar
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 37.920 5.280 ;
        RECT 1.035 4.280 1.195 4.800 ;
        RECT 3.265 4.280 3.425 4.800 ;
        RECT 7.365 4.280 7.525 4.800 ;
        RECT 11.115 4.280 11.275 4.800 ;
        RECT 16.895 4.280 17.055 4.800 ;
        RECT 19.995 4.280 20.155 4.800 ;
        RECT 23.580 4.280 23.740 4.800 ;
        RECT 28.410 4.280 28.570 4.800 ;
        RECT 31.260 4.280 31.420 4.800 ;
        RECT 34.200 4.280 34.360 4.800 ;
        RECT 0.985 4.120 1.245 4.280 ;
        RECT 3.215 4.120 3.475 4.280 ;
        RECT 7.315 4.120 7.575 4.280 ;
        RECT 11.065 4.120 11.325 4.280 ;
        RECT 16.845 4.120 17.105 4.280 ;
        RECT 19.945 4.120 20.205 4.280 ;
        RECT 23.530 4.120 23.790 4.280 ;
        RECT 28.360 4.120 28.620 4.280 ;
        RECT 31.210 4.120 31.470 4.280 ;
        RECT 34.150 4.120 34.410 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.985 0.760 1.245 0.920 ;
        RECT 3.215 0.760 3.475 0.920 ;
        RECT 7.315 0.760 7.575 0.920 ;
        RECT 11.065 0.760 11.325 0.920 ;
        RECT 16.845 0.760 17.105 0.920 ;
        RECT 19.945 0.760 20.205 0.920 ;
        RECT 23.530 0.760 23.790 0.920 ;
        RECT 28.360 0.760 28.620 0.920 ;
        RECT 31.210 0.760 31.470 0.920 ;
        RECT 33.260 0.760 33.520 0.920 ;
        RECT 1.035 0.240 1.195 0.760 ;
        RECT 3.265 0.240 3.425 0.760 ;
        RECT 7.365 0.240 7.525 0.760 ;
        RECT 11.115 0.240 11.275 0.760 ;
        RECT 16.895 0.240 17.055 0.760 ;
        RECT 19.995 0.240 20.155 0.760 ;
        RECT 23.580 0.240 23.740 0.760 ;
        RECT 28.410 0.240 28.570 0.760 ;
        RECT 31.260 0.240 31.420 0.760 ;
        RECT 33.310 0.240 33.470 0.760 ;
        RECT 0.000 -0.240 37.920 0.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 6.335 4.280 6.625 4.305 ;
        RECT 13.535 4.280 13.825 4.305 ;
        RECT 18.335 4.280 18.625 4.305 ;
        RECT 30.335 4.280 30.625 4.305 ;
        RECT 6.090 4.120 6.665 4.280 ;
        RECT 13.315 4.120 14.305 4.280 ;
        RECT 18.170 4.120 19.435 4.280 ;
        RECT 6.335 4.095 6.665 4.120 ;
        RECT 13.535 4.095 13.825 4.120 ;
        RECT 6.505 3.915 6.665 4.095 ;
        RECT 14.145 3.915 14.305 4.120 ;
        RECT 18.335 4.095 18.625 4.120 ;
        RECT 19.275 3.915 19.435 4.120 ;
        RECT 20.440 4.120 23.295 4.280 ;
        RECT 20.440 3.915 20.600 4.120 ;
        RECT 22.655 3.915 22.945 3.940 ;
        RECT 2.820 3.755 6.250 3.915 ;
        RECT 6.505 3.755 10.350 3.915 ;
        RECT 14.145 3.755 18.745 3.915 ;
        RECT 19.275 3.755 20.600 3.915 ;
        RECT 20.805 3.755 22.945 3.915 ;
        RECT 23.135 3.915 23.295 4.120 ;
        RECT 24.010 4.120 28.125 4.280 ;
        RECT 24.010 3.915 24.170 4.120 ;
        RECT 27.965 3.915 28.125 4.120 ;
        RECT 28.855 4.120 30.625 4.280 ;
        RECT 28.855 3.915 29.015 4.120 ;
        RECT 30.335 4.095 30.625 4.120 ;
        RECT 23.135 3.755 24.170 3.915 ;
        RECT 24.440 3.755 27.710 3.915 ;
        RECT 27.965 3.755 29.015 3.915 ;
        RECT 29.375 3.915 29.665 3.940 ;
        RECT 36.095 3.915 36.385 3.940 ;
        RECT 29.375 3.755 36.435 3.915 ;
        RECT 1.535 3.550 1.825 3.575 ;
        RECT 2.820 3.550 2.980 3.755 ;
        RECT 3.455 3.550 3.745 3.575 ;
        RECT 6.090 3.550 6.250 3.755 ;
        RECT 9.215 3.550 9.505 3.575 ;
        RECT 1.480 3.390 2.980 3.550 ;
        RECT 3.265 3.390 5.835 3.550 ;
        RECT 1.535 3.365 1.825 3.390 ;
        RECT 3.455 3.365 3.745 3.390 ;
        RECT 5.675 3.185 5.835 3.390 ;
        RECT 6.090 3.390 9.935 3.550 ;
        RECT 0.125 3.025 0.385 3.185 ;
        RECT 5.625 3.025 5.885 3.185 ;
        RECT 0.175 2.820 0.335 3.025 ;
        RECT 0.175 2.660 1.640 2.820 ;
        RECT 0.175 1.340 0.335 2.660 ;
        RECT 1.480 2.455 1.640 2.660 ;
        RECT 3.455 2.455 3.745 2.480 ;
        RECT 1.430 2.295 2.565 2.455 ;
        RECT 2.770 2.295 4.035 2.455 ;
        RECT 1.535 2.090 1.825 2.115 ;
        RECT 2.405 2.090 2.565 2.295 ;
        RECT 3.455 2.270 3.745 2.295 ;
        RECT 1.480 1.565 2.055 2.090 ;
        RECT 2.405 1.930 3.425 2.090 ;
        RECT 3.265 1.725 3.425 1.930 ;
        RECT 3.265 1.565 4.035 1.725 ;
        RECT 1.895 1.340 2.055 1.565 ;
        RECT 0.125 1.180 0.385 1.340 ;
        RECT 1.845 1.180 2.105 1.340 ;
        RECT 3.875 0.920 4.035 1.565 ;
        RECT 5.675 1.340 5.835 3.025 ;
        RECT 6.090 2.455 6.250 3.390 ;
        RECT 9.215 3.365 9.505 3.390 ;
        RECT 6.455 3.025 6.715 3.185 ;
        RECT 9.725 3.025 9.985 3.185 ;
        RECT 6.505 2.820 6.665 3.025 ;
        RECT 6.505 2.660 8.745 2.820 ;
        RECT 6.040 2.295 6.300 2.455 ;
        RECT 6.040 1.565 6.300 1.725 ;
        RECT 5.625 1.180 5.885 1.340 ;
        RECT 6.090 0.945 6.250 1.565 ;
        RECT 6.505 1.340 6.665 2.660 ;
        RECT 8.585 2.455 8.745 2.660 ;
        RECT 8.535 2.295 8.795 2.455 ;
        RECT 9.775 1.725 9.935 3.025 ;
        RECT 10.190 2.820 10.350 3.755 ;
        RECT 13.055 3.550 13.345 3.575 ;
        RECT 18.585 3.550 18.745 3.755 ;
        RECT 19.775 3.550 20.065 3.575 ;
        RECT 20.855 3.550 21.015 3.755 ;
        RECT 22.655 3.730 22.945 3.755 ;
        RECT 23.615 3.550 23.905 3.575 ;
        RECT 24.440 3.550 24.600 3.755 ;
        RECT 25.535 3.550 25.825 3.575 ;
        RECT 27.550 3.550 27.710 3.755 ;
        RECT 29.375 3.730 29.665 3.755 ;
        RECT 36.095 3.730 36.385 3.755 ;
        RECT 10.605 3.390 13.475 3.550 ;
        RECT 10.605 3.185 11.275 3.390 ;
        RECT 13.055 3.365 13.475 3.390 ;
        RECT 13.315 3.185 13.475 3.365 ;
        RECT 15.070 3.390 18.330 3.550 ;
        RECT 18.585 3.390 21.065 3.550 ;
        RECT 23.580 3.390 24.600 3.550 ;
        RECT 25.300 3.390 27.250 3.550 ;
        RECT 27.550 3.390 35.605 3.550 ;
        RECT 10.555 3.025 11.275 3.185 ;
        RECT 11.925 3.025 12.185 3.185 ;
        RECT 13.265 3.025 13.525 3.185 ;
        RECT 13.730 3.025 14.355 3.185 ;
        RECT 10.655 3.000 10.945 3.025 ;
        RECT 11.975 2.845 12.135 3.025 ;
        RECT 11.975 2.820 12.385 2.845 ;
        RECT 13.730 2.820 13.890 3.025 ;
        RECT 15.070 2.820 15.230 3.390 ;
        RECT 15.935 3.185 16.225 3.210 ;
        RECT 16.895 3.185 17.185 3.210 ;
        RECT 18.170 3.185 18.330 3.390 ;
        RECT 19.775 3.365 20.065 3.390 ;
        RECT 18.815 3.185 19.105 3.210 ;
        RECT 20.855 3.185 21.015 3.390 ;
        RECT 23.615 3.365 23.905 3.390 ;
        RECT 25.535 3.365 25.825 3.390 ;
        RECT 23.135 3.185 23.425 3.210 ;
        RECT 26.015 3.185 26.305 3.210 ;
        RECT 29.855 3.185 30.145 3.210 ;
        RECT 31.295 3.185 31.585 3.210 ;
        RECT 34.655 3.185 34.945 3.210 ;
        RECT 15.435 3.025 17.500 3.185 ;
        RECT 17.705 3.025 17.965 3.185 ;
        RECT 18.170 3.025 19.435 3.185 ;
        RECT 20.805 3.025 21.065 3.185 ;
        RECT 22.670 3.025 23.740 3.185 ;
        RECT 25.735 3.025 27.760 3.185 ;
        RECT 29.855 3.025 30.610 3.185 ;
        RECT 31.260 3.025 35.190 3.185 ;
        RECT 15.935 3.000 16.225 3.025 ;
        RECT 16.895 3.000 17.185 3.025 ;
        RECT 17.755 2.845 17.915 3.025 ;
        RECT 17.755 2.820 18.145 2.845 ;
        RECT 18.585 2.820 19.435 3.025 ;
        RECT 10.190 2.660 11.275 2.820 ;
        RECT 11.975 2.660 13.890 2.820 ;
        RECT 14.145 2.660 15.230 2.820 ;
        RECT 16.175 2.660 18.330 2.820 ;
        RECT 18.585 2.660 20.600 2.820 ;
        RECT 10.190 2.455 10.350 2.660 ;
        RECT 10.140 2.295 10.400 2.455 ;
        RECT 11.115 2.090 11.275 2.660 ;
        RECT 12.095 2.635 12.385 2.660 ;
        RECT 14.145 2.455 14.305 2.660 ;
        RECT 16.175 2.455 16.335 2.660 ;
        RECT 17.855 2.635 18.145 2.660 ;
        RECT 16.895 2.455 17.185 2.480 ;
        RECT 18.335 2.455 18.625 2.480 ;
        RECT 19.775 2.455 20.065 2.480 ;
        RECT 20.440 2.455 20.600 2.660 ;
        RECT 13.680 2.295 14.305 2.455 ;
        RECT 15.020 2.295 15.280 2.455 ;
        RECT 16.125 2.295 16.385 2.455 ;
        RECT 16.895 2.295 17.550 2.455 ;
        RECT 18.120 2.295 18.745 2.455 ;
        RECT 19.225 2.295 20.155 2.455 ;
        RECT 20.390 2.295 20.650 2.455 ;
        RECT 13.535 2.090 13.825 2.115 ;
        RECT 14.495 2.090 14.785 2.115 ;
        RECT 15.070 2.090 15.230 2.295 ;
        RECT 16.895 2.270 17.185 2.295 ;
        RECT 18.335 2.270 18.625 2.295 ;
        RECT 19.775 2.270 20.065 2.295 ;
        RECT 11.115 1.930 12.645 2.090 ;
        RECT 12.850 1.930 13.890 2.090 ;
        RECT 14.145 1.930 17.915 2.090 ;
        RECT 12.485 1.725 12.645 1.930 ;
        RECT 13.535 1.905 13.825 1.930 ;
        RECT 14.495 1.905 14.785 1.930 ;
        RECT 17.755 1.725 17.915 1.930 ;
        RECT 6.870 1.565 9.935 1.725 ;
        RECT 10.140 1.565 11.720 1.725 ;
        RECT 12.485 1.565 17.055 1.725 ;
        RECT 17.755 1.565 18.380 1.725 ;
        RECT 9.775 1.340 9.935 1.565 ;
        RECT 6.455 1.180 6.715 1.340 ;
        RECT 9.725 1.180 9.985 1.340 ;
        RECT 6.090 0.920 6.625 0.945 ;
        RECT 9.215 0.920 9.505 0.945 ;
        RECT 10.190 0.920 10.350 1.565 ;
        RECT 10.655 1.340 10.945 1.365 ;
        RECT 10.555 1.180 11.275 1.340 ;
        RECT 10.655 1.155 10.945 1.180 ;
        RECT 3.875 0.760 6.665 0.920 ;
        RECT 9.180 0.760 10.350 0.920 ;
        RECT 11.560 0.920 11.720 1.565 ;
        RECT 12.095 1.340 12.385 1.365 ;
        RECT 13.055 1.340 13.345 1.365 ;
        RECT 16.895 1.340 17.055 1.565 ;
        RECT 17.855 1.340 18.145 1.365 ;
        RECT 18.815 1.340 19.105 1.365 ;
        RECT 20.855 1.340 21.015 3.025 ;
        RECT 23.135 3.000 23.425 3.025 ;
        RECT 26.015 3.000 26.305 3.025 ;
        RECT 29.855 3.000 30.145 3.025 ;
        RECT 31.295 3.000 31.585 3.025 ;
        RECT 34.655 3.000 34.945 3.025 ;
        RECT 21.695 2.820 21.985 2.845 ;
        RECT 28.415 2.820 28.705 2.845 ;
        RECT 21.270 2.660 23.295 2.820 ;
        RECT 28.410 2.660 34.775 2.820 ;
        RECT 21.270 2.455 21.430 2.660 ;
        RECT 21.695 2.635 21.985 2.660 ;
        RECT 23.135 2.455 23.295 2.660 ;
        RECT 28.415 2.635 28.705 2.660 ;
        RECT 29.855 2.455 30.145 2.480 ;
        RECT 34.615 2.455 34.775 2.660 ;
        RECT 35.445 2.455 35.605 3.390 ;
        RECT 36.095 2.820 36.385 2.845 ;
        RECT 35.860 2.660 37.265 2.820 ;
        RECT 36.095 2.635 36.385 2.660 ;
        RECT 37.105 2.455 37.265 2.660 ;
        RECT 21.220 2.295 21.480 2.455 ;
        RECT 23.135 2.295 32.190 2.455 ;
        RECT 34.565 2.295 34.825 2.455 ;
        RECT 35.395 2.295 35.655 2.455 ;
        RECT 37.055 2.295 37.315 2.455 ;
        RECT 29.855 2.270 30.145 2.295 ;
        RECT 24.870 1.930 36.485 2.090 ;
        RECT 21.695 1.725 21.985 1.750 ;
        RECT 22.655 1.725 22.945 1.750 ;
        RECT 23.615 1.725 23.905 1.750 ;
        RECT 21.695 1.565 22.385 1.725 ;
        RECT 22.655 1.565 24.170 1.725 ;
        RECT 21.695 1.540 21.985 1.565 ;
        RECT 22.655 1.540 22.945 1.565 ;
        RECT 23.615 1.540 23.905 1.565 ;
        RECT 23.135 1.340 23.425 1.365 ;
        RECT 24.870 1.340 25.030 1.930 ;
        RECT 25.535 1.725 25.825 1.750 ;
        RECT 29.375 1.725 29.665 1.750 ;
        RECT 31.295 1.725 31.585 1.750 ;
        RECT 32.735 1.725 33.025 1.750 ;
        RECT 25.300 1.565 29.665 1.725 ;
        RECT 30.765 1.565 32.140 1.725 ;
        RECT 32.735 1.565 33.965 1.725 ;
        RECT 34.200 1.565 37.265 1.725 ;
        RECT 25.535 1.540 25.825 1.565 ;
        RECT 26.015 1.340 26.305 1.365 ;
        RECT 26.605 1.340 27.200 1.565 ;
        RECT 29.375 1.540 29.665 1.565 ;
        RECT 31.295 1.540 31.585 1.565 ;
        RECT 32.735 1.540 33.025 1.565 ;
        RECT 28.415 1.340 28.705 1.365 ;
        RECT 29.855 1.340 30.145 1.365 ;
        RECT 34.200 1.340 34.360 1.565 ;
        RECT 37.105 1.340 37.265 1.565 ;
        RECT 11.925 1.180 12.645 1.340 ;
        RECT 12.900 1.180 13.525 1.340 ;
        RECT 15.435 1.180 15.695 1.340 ;
        RECT 16.895 1.180 17.500 1.340 ;
        RECT 17.705 1.180 18.330 1.340 ;
        RECT 18.535 1.180 19.435 1.340 ;
        RECT 20.805 1.180 21.065 1.340 ;
        RECT 22.670 1.180 25.030 1.340 ;
        RECT 12.095 1.155 12.385 1.180 ;
        RECT 13.055 1.155 13.345 1.180 ;
        RECT 14.495 0.920 14.785 0.945 ;
        RECT 15.485 0.920 15.645 1.180 ;
        RECT 15.935 0.920 16.225 0.945 ;
        RECT 17.340 0.920 17.500 1.180 ;
        RECT 17.855 1.155 18.145 1.180 ;
        RECT 18.815 1.155 19.105 1.180 ;
        RECT 23.135 1.155 23.425 1.180 ;
        RECT 18.335 0.920 18.625 0.945 ;
        RECT 25.735 0.920 26.330 1.340 ;
        RECT 26.605 1.180 27.250 1.340 ;
        RECT 27.500 1.180 29.015 1.340 ;
        RECT 29.855 1.180 30.610 1.340 ;
        RECT 30.815 1.180 32.140 1.340 ;
        RECT 32.750 1.180 33.915 1.340 ;
        RECT 34.150 1.180 34.410 1.340 ;
        RECT 35.810 1.180 36.070 1.340 ;
        RECT 37.105 1.180 37.730 1.340 ;
        RECT 27.550 0.920 27.710 1.180 ;
        RECT 28.415 1.155 28.705 1.180 ;
        RECT 29.855 1.155 30.145 1.180 ;
        RECT 11.560 0.760 14.815 0.920 ;
        RECT 15.485 0.760 16.335 0.920 ;
        RECT 17.340 0.760 18.745 0.920 ;
        RECT 25.735 0.760 27.710 0.920 ;
        RECT 30.335 0.920 30.625 0.945 ;
        RECT 30.815 0.920 30.975 1.180 ;
        RECT 30.335 0.760 30.975 0.920 ;
        RECT 31.980 0.920 32.140 1.180 ;
        RECT 32.735 0.920 33.025 0.945 ;
        RECT 31.980 0.760 33.025 0.920 ;
        RECT 33.755 0.920 33.915 1.180 ;
        RECT 34.655 0.920 34.945 0.945 ;
        RECT 35.860 0.920 36.020 1.180 ;
        RECT 33.755 0.760 36.020 0.920 ;
        RECT 6.335 0.735 6.625 0.760 ;
        RECT 9.215 0.735 9.505 0.760 ;
        RECT 14.495 0.735 14.785 0.760 ;
        RECT 15.935 0.735 16.225 0.760 ;
        RECT 18.335 0.735 18.625 0.760 ;
        RECT 30.335 0.735 30.625 0.760 ;
        RECT 32.735 0.735 33.025 0.760 ;
        RECT 34.655 0.735 34.945 0.760 ;
      LAYER Metal2 ;
        RECT 1.565 1.865 1.795 3.615 ;
        RECT 3.485 2.230 3.715 3.615 ;
        RECT 6.365 0.695 6.595 4.345 ;
        RECT 9.245 0.695 9.475 3.615 ;
        RECT 10.685 1.115 10.915 3.250 ;
        RECT 12.125 1.115 12.355 2.885 ;
        RECT 13.085 1.115 13.315 3.615 ;
        RECT 13.565 1.865 13.795 4.345 ;
        RECT 14.525 0.695 14.755 2.155 ;
        RECT 15.965 0.695 16.195 3.250 ;
        RECT 16.925 2.230 17.155 3.250 ;
        RECT 17.885 1.115 18.115 2.885 ;
        RECT 18.365 0.695 18.595 4.345 ;
        RECT 18.845 1.115 19.075 3.250 ;
        RECT 19.805 2.230 20.035 3.615 ;
        RECT 21.725 1.500 21.955 2.885 ;
        RECT 22.685 1.500 22.915 3.980 ;
        RECT 23.165 1.115 23.395 3.250 ;
        RECT 23.645 1.500 23.875 3.615 ;
        RECT 25.565 1.500 25.795 3.615 ;
        RECT 26.045 1.115 26.275 3.250 ;
        RECT 28.445 1.115 28.675 3.585 ;
        RECT 29.405 1.500 29.635 3.980 ;
        RECT 29.885 1.115 30.115 3.250 ;
        RECT 30.365 0.695 30.595 4.345 ;
        RECT 31.325 1.500 31.555 3.250 ;
        RECT 32.765 0.695 32.995 1.790 ;
        RECT 34.685 0.695 34.915 3.250 ;
        RECT 36.125 2.595 36.355 3.980 ;
  END
END elmw_hv_settoff_1
END LIBRARY

