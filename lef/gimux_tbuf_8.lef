VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gimux_tbuf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gimux_tbuf_8 0 0 ;
  SIZE 8.64 BY 5.04 ;
  SYMMETRY X Y ;
  SITE GimuxSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5148 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.640 1.340 1.900 1.600 ;
        RECT 1.640 2.600 1.900 2.860 ;
        RECT 2.660 1.340 2.920 1.600 ;
        RECT 2.660 2.600 2.920 2.860 ;
        RECT 1.640 1.340 2.920 1.600 ;
        RECT 1.640 2.600 2.920 2.860 ;
        RECT 2.200 1.470 2.360 2.730 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5148 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 1.340 0.880 1.600 ;
        RECT 0.620 2.600 0.880 2.860 ;
        RECT 1.130 1.340 1.390 1.600 ;
        RECT 1.130 2.600 1.390 2.860 ;
        RECT 0.620 1.340 1.390 1.600 ;
        RECT 0.620 2.600 1.390 2.860 ;
        RECT 0.670 1.470 0.830 2.730 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.0096 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.495 0.530 4.655 1.230 ;
        RECT 4.495 2.970 4.655 4.170 ;
        RECT 4.495 0.530 4.655 4.170 ;
        RECT 5.515 0.530 5.675 1.230 ;
        RECT 5.515 2.970 5.675 4.170 ;
        RECT 5.515 0.530 5.675 4.170 ;
        RECT 6.535 0.530 6.695 1.230 ;
        RECT 6.535 2.970 6.695 4.170 ;
        RECT 6.535 0.530 6.695 4.170 ;
        RECT 7.555 0.530 7.715 1.230 ;
        RECT 7.555 2.970 7.715 4.170 ;
        RECT 7.555 0.530 7.715 4.170 ;
        RECT 4.495 1.410 7.715 2.790 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 8.640 5.280 ;
        RECT 0.925 3.040 1.085 5.040 ;
        RECT 1.945 3.910 2.105 5.040 ;
        RECT 2.455 3.910 2.615 5.040 ;
        RECT 3.985 3.910 4.145 5.040 ;
        RECT 5.005 2.970 5.165 5.040 ;
        RECT 6.025 2.970 6.185 5.040 ;
        RECT 7.045 2.970 7.205 5.040 ;
        RECT 8.065 2.970 8.225 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 8.640 0.240 ;
        RECT 0.925 0.000 1.085 0.790 ;
        RECT 2.455 0.000 2.615 0.790 ;
        RECT 3.475 0.000 3.635 0.790 ;
        RECT 3.985 0.000 4.145 1.145 ;
        RECT 5.005 0.000 5.165 1.230 ;
        RECT 6.025 0.000 6.185 1.230 ;
        RECT 7.045 0.000 7.205 1.230 ;
        RECT 8.065 0.000 8.225 1.230 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.170 1.340 3.430 1.600 ;
      RECT 3.170 2.600 3.430 2.860 ;
      RECT 3.680 1.340 3.940 1.600 ;
      RECT 3.680 2.600 3.940 2.860 ;
      RECT 0.415 0.530 0.575 1.145 ;
      RECT 0.415 3.040 0.575 4.170 ;
      RECT 1.435 3.055 1.595 4.170 ;
      RECT 1.865 0.500 2.185 0.790 ;
      RECT 2.885 0.500 3.205 0.790 ;
      RECT 3.395 3.895 3.715 4.185 ;
      RECT 0.160 0.970 3.380 1.160 ;
      RECT 0.160 0.970 0.320 3.200 ;
      RECT 0.160 3.040 0.495 3.200 ;
      RECT 3.220 0.970 3.380 2.730 ;
      RECT 1.435 3.525 3.890 3.685 ;
      RECT 3.730 2.730 3.890 3.685 ;
      RECT 1.370 3.055 1.660 3.345 ;
      RECT 3.730 1.470 3.890 1.800 ;
      RECT 3.665 1.325 3.955 1.615 ;
    LAYER Metal2 ;
      RECT 1.925 0.500 2.125 0.790 ;
      RECT 2.945 0.500 3.145 0.790 ;
      RECT 3.455 3.895 3.655 4.185 ;
      RECT 1.415 3.055 1.615 3.345 ;
      RECT 1.415 1.900 2.125 2.100 ;
      RECT 1.925 0.500 2.125 2.100 ;
      RECT 1.415 1.900 1.615 3.345 ;
      RECT 3.710 1.325 3.910 1.615 ;
      RECT 2.945 1.900 3.910 2.100 ;
      RECT 2.945 0.500 3.145 2.100 ;
      RECT 3.455 1.900 3.655 4.185 ;
      RECT 3.710 1.325 3.910 2.100 ;
  END
END gimux_tbuf_8

END LIBRARY
