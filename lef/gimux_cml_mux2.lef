VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gimux_cml_mux2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN gimux_cml_mux2 0 0 ;
  SIZE 14.4 BY 25.2 ;
  SYMMETRY X Y ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.04 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 15.455 2.995 15.745 ;
        RECT 2.495 15.455 2.785 15.745 ;
      LAYER Metal2 ;
        RECT 2.540 15.455 2.740 15.745 ;
        RECT 2.540 15.455 2.740 24.360 ;
        RECT 3.020 24.215 3.220 25.200 ;
        RECT 2.540 24.215 3.220 24.505 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.04 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.725 15.455 4.225 15.745 ;
        RECT 3.935 15.455 4.225 15.745 ;
      LAYER Metal2 ;
        RECT 3.980 15.455 4.180 15.745 ;
        RECT 3.980 15.455 4.180 24.360 ;
        RECT 3.500 24.215 3.700 25.200 ;
        RECT 3.500 24.215 4.180 24.505 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.04 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.175 15.455 10.675 15.745 ;
        RECT 10.175 15.455 10.465 15.745 ;
      LAYER Metal2 ;
        RECT 10.220 15.455 10.420 15.745 ;
        RECT 10.220 15.455 10.420 24.360 ;
        RECT 10.700 24.215 10.900 25.200 ;
        RECT 10.220 24.215 10.900 24.505 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.04 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.405 15.455 11.905 15.745 ;
        RECT 11.615 15.455 11.905 15.745 ;
      LAYER Metal2 ;
        RECT 11.660 15.455 11.860 15.745 ;
        RECT 11.660 15.455 11.860 24.360 ;
        RECT 11.180 24.215 11.380 25.200 ;
        RECT 11.180 24.215 11.860 24.505 ;
    END
  END A1_N
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 3.12 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.565 5.385 8.065 5.675 ;
        RECT 7.775 5.385 8.065 5.675 ;
      LAYER Metal2 ;
        RECT 7.820 5.385 8.020 5.675 ;
        RECT 7.820 0.840 8.020 5.675 ;
        RECT 7.340 0.000 7.540 0.985 ;
        RECT 7.340 0.695 8.020 0.985 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 3.12 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.335 5.385 6.835 5.675 ;
        RECT 6.335 5.385 6.625 5.675 ;
      LAYER Metal2 ;
        RECT 6.380 5.385 6.580 5.675 ;
        RECT 6.380 0.840 6.580 5.675 ;
        RECT 6.860 0.000 7.060 0.985 ;
        RECT 6.380 0.695 7.060 0.985 ;
    END
  END S_N
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 24 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.200 0.420 9.520 0.710 ;
      LAYER Metal2 ;
        RECT 9.260 0.420 9.460 0.710 ;
        RECT 9.260 0.000 9.460 0.710 ;
        RECT 9.260 0.275 9.700 0.565 ;
    END
  END VBN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.04 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.765 11.315 3.975 15.275 ;
        RECT 11.445 11.315 11.655 15.275 ;
        RECT 7.680 12.680 8.640 12.940 ;
      LAYER Metal2 ;
        RECT 3.770 12.665 3.970 14.215 ;
        RECT 11.450 12.665 11.650 14.215 ;
        RECT 7.820 12.665 8.020 24.360 ;
        RECT 7.340 24.215 7.540 25.200 ;
        RECT 7.340 24.215 8.020 24.505 ;
      LAYER Metal3 ;
        RECT 3.725 13.970 11.695 14.170 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.04 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.745 11.315 2.955 15.275 ;
        RECT 10.425 11.315 10.635 15.275 ;
        RECT 5.760 12.680 6.720 12.940 ;
      LAYER Metal2 ;
        RECT 2.750 12.665 2.950 14.215 ;
        RECT 10.430 12.665 10.630 14.215 ;
        RECT 6.380 12.665 6.580 24.360 ;
        RECT 6.860 24.215 7.060 25.200 ;
        RECT 6.380 24.215 7.060 24.505 ;
      LAYER Metal3 ;
        RECT 2.705 12.710 10.675 12.910 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.960 14.400 25.440 ;
        RECT 5.760 21.250 6.720 21.510 ;
        RECT 5.760 21.250 6.050 21.510 ;
        RECT 5.760 24.730 6.050 25.200 ;
        RECT 5.760 24.730 6.050 25.020 ;
        RECT 7.680 21.250 8.640 21.510 ;
        RECT 8.350 21.250 8.640 21.510 ;
        RECT 8.350 24.730 8.640 25.200 ;
        RECT 8.350 24.730 8.640 25.020 ;
      LAYER Metal2 ;
        RECT 5.760 21.235 6.050 21.525 ;
        RECT 5.760 24.730 6.050 25.020 ;
        RECT 5.805 21.235 6.005 25.020 ;
        RECT 8.350 21.235 8.640 21.525 ;
        RECT 8.350 24.730 8.640 25.020 ;
        RECT 8.395 21.235 8.595 25.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 14.400 0.240 ;
        RECT 0.620 0.000 0.880 24.550 ;
        RECT 13.520 0.000 13.780 24.550 ;
        RECT 0.620 24.290 13.780 24.550 ;
        RECT 1.600 0.000 3.140 0.695 ;
        RECT 11.260 0.000 12.800 0.695 ;
        RECT 1.600 0.000 1.760 4.765 ;
        RECT 2.980 0.000 3.140 4.765 ;
        RECT 5.740 0.000 5.900 4.765 ;
        RECT 8.500 0.000 8.660 4.765 ;
        RECT 11.260 0.000 11.420 4.765 ;
        RECT 12.640 0.000 12.800 4.765 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.360 0.805 4.520 5.205 ;
      RECT 7.120 0.805 7.280 5.205 ;
      RECT 9.880 0.805 10.040 5.205 ;
      RECT 4.360 4.945 10.040 5.205 ;
      RECT 3.550 5.855 3.710 10.255 ;
      RECT 4.060 5.855 4.220 10.255 ;
      RECT 5.080 5.855 5.240 10.255 ;
      RECT 6.100 5.855 6.260 10.255 ;
      RECT 7.120 5.855 7.280 10.255 ;
      RECT 8.140 5.855 8.300 10.255 ;
      RECT 9.160 5.855 9.320 10.255 ;
      RECT 10.180 5.855 10.340 10.255 ;
      RECT 10.690 5.855 10.850 10.255 ;
      RECT 3.550 5.855 10.850 6.115 ;
      RECT 4.360 4.945 4.520 6.115 ;
      RECT 9.880 4.945 10.040 6.115 ;
      RECT 4.570 6.295 4.730 10.695 ;
      RECT 5.590 6.295 5.750 10.695 ;
      RECT 6.610 6.295 6.770 10.695 ;
      RECT 4.570 10.435 6.770 10.695 ;
      RECT 7.630 6.295 7.790 10.695 ;
      RECT 8.650 6.295 8.810 10.695 ;
      RECT 9.670 6.295 9.830 10.695 ;
      RECT 7.630 10.435 9.830 10.695 ;
      RECT 1.750 10.875 1.910 15.275 ;
      RECT 2.260 10.875 2.420 15.275 ;
      RECT 3.280 10.875 3.440 15.275 ;
      RECT 4.300 10.875 4.460 15.275 ;
      RECT 4.810 10.875 4.970 15.275 ;
      RECT 1.750 10.875 4.970 11.135 ;
      RECT 4.570 10.435 4.730 11.135 ;
      RECT 9.430 10.875 9.590 15.275 ;
      RECT 9.940 10.875 10.100 15.275 ;
      RECT 10.960 10.875 11.120 15.275 ;
      RECT 11.980 10.875 12.140 15.275 ;
      RECT 12.490 10.875 12.650 15.275 ;
      RECT 9.430 10.875 12.650 11.135 ;
      RECT 9.670 10.435 9.830 11.135 ;
  END
END gimux_cml_mux2

END LIBRARY
