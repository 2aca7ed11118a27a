VERSION 5.8 ;

MACRO strap
  CLASS CORE ;
  SIZE 2.4 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.000 x 2.000 ;
    END
  END A
END strap

END LIBRARY
