VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gimux_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gimux_inv_2 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE GimuxSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.560 1.340 0.820 1.600 ;
        RECT 0.560 2.580 0.820 2.840 ;
        RECT 0.560 1.340 0.820 2.840 ;
        RECT 0.335 1.340 0.865 1.600 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.070 0.530 1.330 4.030 ;
        RECT 1.055 2.180 1.585 2.440 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 2.400 5.280 ;
        RECT 0.560 3.020 0.820 5.040 ;
        RECT 1.580 2.950 1.840 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
        RECT 0.560 0.000 0.820 1.160 ;
        RECT 1.580 0.000 1.840 1.230 ;
    END
  END VSS
END gimux_inv_2

END LIBRARY
