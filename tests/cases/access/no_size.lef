VERSION 5.8 ;

MACRO strap
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.000 1.065 2.000 ;
    END
  END A
END strap

END LIBRARY
