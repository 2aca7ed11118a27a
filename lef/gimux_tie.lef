VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gimux_tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gimux_tie 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE GimuxSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3808 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.560 3.020 0.820 4.030 ;
        RECT 0.335 3.395 0.865 3.655 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2516 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.580 0.530 1.840 1.160 ;
        RECT 1.535 0.715 2.065 0.975 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 2.400 5.280 ;
        RECT 1.070 3.020 1.330 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
        RECT 1.070 0.000 1.330 1.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.815 1.340 1.075 1.600 ;
      RECT 1.325 1.340 1.585 1.600 ;
      RECT 0.815 2.580 1.075 2.840 ;
      RECT 1.325 2.580 1.585 2.840 ;
      RECT 0.560 0.530 0.820 1.600 ;
      RECT 0.560 1.340 0.945 1.600 ;
      RECT 0.865 1.470 1.025 2.710 ;
      RECT 1.580 2.580 1.840 4.030 ;
      RECT 1.455 2.580 1.840 2.840 ;
      RECT 1.375 1.470 1.535 2.710 ;
  END
END gimux_tie

END LIBRARY
