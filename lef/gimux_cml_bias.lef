VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gimux_cml_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN gimux_cml_bias 0 0 ;
  SIZE 8.64 BY 15.12 ;
  SYMMETRY X Y ;
  PIN IB
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNADIFFAREA 1.52 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 8 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.240 0.420 4.400 5.205 ;
        RECT 4.175 0.420 4.720 0.710 ;
        RECT 4.400 0.420 4.720 0.710 ;
        RECT 6.590 5.285 7.050 5.545 ;
        RECT 4.240 4.945 6.900 5.205 ;
        RECT 6.590 4.945 7.050 5.545 ;
      LAYER Metal2 ;
        RECT 4.460 0.420 4.660 0.710 ;
        RECT 4.460 0.000 4.660 0.710 ;
        RECT 4.460 0.275 4.900 0.565 ;
    END
  END IB
  PIN VBN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 16 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.590 10.845 7.050 11.105 ;
        RECT 3.495 9.965 6.900 10.255 ;
        RECT 6.740 9.965 6.900 11.105 ;
        RECT 4.895 9.965 5.185 10.255 ;
      LAYER Metal2 ;
        RECT 4.940 9.965 5.140 10.255 ;
        RECT 4.940 9.965 5.140 15.120 ;
        RECT 4.940 14.555 5.380 14.845 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 14.880 8.640 15.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 8.640 0.240 ;
        RECT 0.620 0.000 0.880 14.470 ;
        RECT 7.760 0.000 8.020 14.470 ;
        RECT 0.620 14.210 8.020 14.470 ;
        RECT 1.480 0.000 3.020 0.695 ;
        RECT 5.620 0.000 7.160 0.695 ;
        RECT 1.480 0.000 1.640 4.765 ;
        RECT 2.860 0.000 3.020 4.765 ;
        RECT 5.620 0.000 5.780 4.765 ;
        RECT 7.000 0.000 7.160 4.765 ;
        RECT 1.180 5.385 1.340 9.785 ;
        RECT 3.560 5.385 3.720 9.785 ;
        RECT 5.940 5.385 6.100 9.785 ;
        RECT 0.670 5.385 6.100 5.645 ;
    END
  END VSS
END gimux_cml_bias

END LIBRARY
