VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gimux_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gimux_mux2_1 0 0 ;
  SIZE 5.28 BY 5.04 ;
  SYMMETRY X Y ;
  SITE GimuxSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.030 1.340 2.290 1.600 ;
        RECT 2.030 2.580 2.290 2.840 ;
        RECT 1.995 1.325 2.325 1.615 ;
        RECT 1.995 2.565 2.325 2.855 ;
      LAYER Metal2 ;
        RECT 2.060 1.325 2.260 1.615 ;
        RECT 2.060 2.565 2.260 2.855 ;
        RECT 2.060 1.470 2.260 2.710 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.990 1.340 3.250 1.600 ;
        RECT 2.990 2.580 3.250 2.840 ;
        RECT 2.955 1.325 3.285 1.615 ;
        RECT 2.955 2.565 3.285 2.855 ;
      LAYER Metal2 ;
        RECT 3.020 1.325 3.220 1.615 ;
        RECT 3.020 2.565 3.220 2.855 ;
        RECT 3.020 1.470 3.220 2.710 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.760 1.340 1.020 1.600 ;
        RECT 3.470 1.340 3.730 1.600 ;
        RECT 0.760 2.580 1.020 2.840 ;
        RECT 1.550 2.580 1.810 2.840 ;
        RECT 0.810 1.340 0.970 2.840 ;
        RECT 0.810 2.210 3.680 2.370 ;
        RECT 3.520 1.340 3.680 2.370 ;
        RECT 0.890 2.580 1.680 2.840 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.420 0.530 4.580 4.030 ;
        RECT 4.420 1.800 4.705 2.400 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 5.280 5.280 ;
        RECT 1.205 3.750 1.365 5.040 ;
        RECT 3.775 3.750 3.935 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
        RECT 1.205 0.000 1.365 0.790 ;
        RECT 3.775 0.000 3.935 0.790 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.550 1.340 1.810 1.600 ;
      RECT 3.980 1.340 4.240 1.600 ;
      RECT 3.470 2.580 3.730 2.840 ;
      RECT 3.980 2.580 4.240 2.840 ;
      RECT 0.420 0.530 0.580 4.030 ;
      RECT 0.420 0.970 1.760 1.130 ;
      RECT 1.600 0.970 1.760 1.600 ;
      RECT 0.420 3.410 3.680 3.570 ;
      RECT 3.520 2.580 3.680 3.570 ;
      RECT 2.495 0.530 2.785 1.230 ;
      RECT 2.495 0.970 4.190 1.130 ;
      RECT 4.030 0.970 4.190 1.600 ;
      RECT 4.030 1.340 4.190 2.840 ;
      RECT 2.495 0.635 2.785 0.925 ;
      RECT 2.495 2.935 2.785 3.225 ;
      RECT 2.495 3.035 2.835 3.225 ;
    LAYER Metal2 ;
      RECT 2.540 0.635 2.740 0.925 ;
      RECT 2.540 2.935 2.740 3.225 ;
      RECT 2.540 0.780 2.740 3.080 ;
  END
END gimux_mux2_1

END LIBRARY
