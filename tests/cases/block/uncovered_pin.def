VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN uncovered_pin ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 10080 ) ;
COMPONENTS 1 ;
    - tie gimux_tie + PLACED ( 2400 2520 ) N ;
END COMPONENTS
PINS 2 ;
    - data_in + NET data_in + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 5250 ) N ;
    - data_out + NET data_out + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 4560 9720 ) N ;
END PINS
NETS 2 ;
    - data_in ( PIN data_in ) + USE SIGNAL ;
    - data_out ( PIN data_out ) + USE SIGNAL ;
END NETS
END DESIGN
