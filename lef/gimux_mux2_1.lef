VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gimux_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gimux_mux2_1 0 0 ;
  SIZE 4.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE GimuxSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.340 2.275 1.600 ;
        RECT 2.015 2.580 2.275 2.840 ;
        RECT 2.015 1.325 2.305 1.615 ;
        RECT 1.985 1.325 2.305 1.615 ;
        RECT 2.015 2.565 2.305 2.855 ;
        RECT 1.985 2.565 2.305 2.855 ;
      LAYER Metal2 ;
        RECT 2.060 1.325 2.260 1.615 ;
        RECT 2.060 2.565 2.260 2.855 ;
        RECT 2.060 1.470 2.260 2.710 ;
        RECT 1.820 1.955 2.260 2.245 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.525 1.340 2.785 1.600 ;
        RECT 2.525 2.580 2.785 2.840 ;
        RECT 2.495 1.325 2.785 1.615 ;
        RECT 2.495 1.325 2.815 1.615 ;
        RECT 2.495 2.565 2.785 2.855 ;
        RECT 2.495 2.565 2.815 2.855 ;
      LAYER Metal2 ;
        RECT 2.540 1.325 2.740 1.615 ;
        RECT 2.540 2.565 2.740 2.855 ;
        RECT 2.540 1.470 2.740 2.710 ;
        RECT 2.540 1.955 2.980 2.245 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 1.340 1.255 1.600 ;
        RECT 3.035 1.340 3.295 1.600 ;
        RECT 0.995 2.580 1.255 2.840 ;
        RECT 1.505 2.580 1.765 2.840 ;
        RECT 1.045 1.470 1.205 2.710 ;
        RECT 1.125 2.630 1.635 2.790 ;
        RECT 1.045 1.810 3.245 1.970 ;
        RECT 3.085 1.470 3.245 1.890 ;
        RECT 1.055 1.810 1.585 2.070 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.850 0.530 4.160 0.790 ;
        RECT 3.850 3.035 4.160 4.030 ;
        RECT 4.000 0.530 4.160 4.030 ;
        RECT 3.935 1.780 4.225 2.400 ;
        RECT 3.935 1.960 4.465 2.220 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 4.800 5.280 ;
        RECT 1.300 3.750 1.460 5.040 ;
        RECT 3.340 3.750 3.500 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
        RECT 1.300 0.000 1.460 0.790 ;
        RECT 3.340 0.000 3.500 0.790 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.505 1.340 1.765 1.600 ;
      RECT 3.545 1.340 3.805 1.600 ;
      RECT 3.035 2.580 3.295 2.840 ;
      RECT 3.545 2.580 3.805 2.840 ;
      RECT 0.640 0.530 0.950 1.130 ;
      RECT 0.640 3.035 0.950 4.030 ;
      RECT 0.640 0.530 0.800 4.030 ;
      RECT 0.640 0.970 1.715 1.130 ;
      RECT 1.555 1.050 1.715 1.470 ;
      RECT 0.640 3.070 3.245 3.230 ;
      RECT 3.085 2.710 3.245 3.150 ;
      RECT 2.320 0.530 2.480 1.130 ;
      RECT 2.320 3.410 2.480 4.010 ;
      RECT 2.320 0.970 3.755 1.130 ;
      RECT 3.595 1.050 3.755 2.710 ;
      RECT 3.530 2.565 3.820 2.855 ;
      RECT 2.255 3.425 2.545 3.715 ;
    LAYER Metal2 ;
      RECT 3.575 2.565 3.775 2.855 ;
      RECT 2.300 3.425 2.500 3.715 ;
      RECT 3.575 2.710 3.775 3.670 ;
      RECT 2.300 3.470 3.775 3.670 ;
  END
END gimux_mux2_1

END LIBRARY
