VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN jeml_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 106560 100800 ) ;
ROW ROW_0 ecl_site 9600 25200 N DO 182 BY 1 STEP 480 0 ;
ROW ROW_1 ecl_site 9600 50400 FS DO 182 BY 1 STEP 480 0 ;
TRACKS X 1640 DO 32 STEP 3280 LAYER TopMetal1 ;
TRACKS Y 1640 DO 30 STEP 3280 LAYER TopMetal1 ;
VIAS 1 ;
    - via5_6_2000_2000_1_1_840_840 + VIARULE viaTop1Array + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 790 420  ;
END VIAS
COMPONENTS 6 ;
    - bias_0 ecl_bias_1 + FIXED ( 9600 25200 ) N ;
    - bias_1 ecl_bias_1 + FIXED ( 9600 50400 ) FS ;
    - r0_buf_1_0 ecl_buf_1 + FIXED ( 57600 25200 ) N ;
    - r0_buf_1_1 ecl_buf_1 + FIXED ( 77280 25200 ) N ;
    - r1_buf_1_0 ecl_buf_1 + FIXED ( 57600 50400 ) FS ;
    - r1_buf_1_1 ecl_buf_1 + FIXED ( 77280 50400 ) FS ;
END COMPONENTS
PINS 7 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 38220 ) N ;
    - A_N + NET A_N + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 37380 ) N ;
    - PD + NET PD + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 62580 ) N ;
    - VCC + NET VCC + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER TopMetal1 ( -1000 -26200 ) ( 1000 26200 )
        + LAYER TopMetal1 ( -31000 -26200 ) ( -29000 26200 )
        + LAYER TopMetal1 ( -71000 -26200 ) ( -69000 26200 )
        + FIXED ( 89600 50400 ) N ;
    - VEE + NET VEE + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER TopMetal1 ( -1000 -26200 ) ( 1000 26200 )
        + LAYER TopMetal1 ( -41000 -26200 ) ( -39000 26200 )
        + FIXED ( 74320 50400 ) N ;
    - Y + NET Y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 106200 62580 ) N ;
    - Y_N + NET Y_N + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 106200 63420 ) N ;
END PINS
SPECIALNETS 5 ;
    - VCC ( PIN VCC ) ( * VCC ) + USE POWER
      + ROUTED TopMetal1 2000 + SHAPE STRIPE ( 89600 24200 ) ( 89600 76600 )
      NEW TopMetal1 2000 + SHAPE STRIPE ( 59600 24200 ) ( 59600 76600 )
      NEW TopMetal1 2000 + SHAPE STRIPE ( 19600 24200 ) ( 19600 76600 )
      NEW Metal1 2000 + SHAPE FOLLOWPIN ( 9600 50400 ) ( 96960 50400 )
      NEW Metal5 0 + SHAPE STRIPE ( 89600 50400 ) via5_6_2000_2000_1_1_840_840
      NEW Metal5 0 + SHAPE STRIPE ( 59600 50400 ) via5_6_2000_2000_1_1_840_840
      NEW Metal5 0 + SHAPE STRIPE ( 19600 50400 ) via5_6_2000_2000_1_1_840_840 ;
    - VEE ( PIN VEE ) ( * VEE ) + USE GROUND
      + ROUTED TopMetal1 2000 + SHAPE STRIPE ( 74320 24200 ) ( 74320 76600 )
      NEW TopMetal1 2000 + SHAPE STRIPE ( 34320 24200 ) ( 34320 76600 )
      NEW Metal1 2000 + SHAPE FOLLOWPIN ( 9600 75600 ) ( 96960 75600 )
      NEW Metal1 2000 + SHAPE FOLLOWPIN ( 9600 25200 ) ( 96960 25200 )
      NEW Metal5 0 + SHAPE STRIPE ( 74320 75600 ) via5_6_2000_2000_1_1_840_840
      NEW Metal5 0 + SHAPE STRIPE ( 74320 25200 ) via5_6_2000_2000_1_1_840_840
      NEW Metal5 0 + SHAPE STRIPE ( 34320 75600 ) via5_6_2000_2000_1_1_840_840
      NEW Metal5 0 + SHAPE STRIPE ( 34320 25200 ) via5_6_2000_2000_1_1_840_840 ;
    - vcs_0 ( r0_buf_1_1 VCS ) ( r0_buf_1_0 VCS ) ( bias_0 VCS ) + USE ANALOG ;
    - vref_0 ( r0_buf_1_1 VREF ) ( r0_buf_1_0 VREF ) ( bias_0 VREF ) + USE ANALOG ;
    - vref_1 ( r1_buf_1_1 VREF ) ( r1_buf_1_0 VREF ) ( bias_1 VREF ) + USE ANALOG ;
END SPECIALNETS
NETS 12 ;
    - A ( PIN A ) ( r0_buf_1_0 A ) + USE SIGNAL
      + ROUTED Metal3 ( 480 38220 0 ) ( 58560 * )
      NEW Metal2 ( 58560 38220 ) Via2_YX ;
    - A_N ( PIN A_N ) ( r0_buf_1_0 A_N ) + USE SIGNAL
      + ROUTED Metal3 ( 480 37380 0 ) ( 59040 * )
      NEW Metal2 ( 59040 37380 ) Via2_YX ;
    - PD ( PIN PD ) ( bias_1 PD ) ( bias_0 PD ) + USE SIGNAL
      + ROUTED Metal3 ( 37440 62160 ) ( * 62580 )
      NEW Metal3 ( 480 62580 0 ) ( 37440 * )
      NEW Metal2 ( 37440 40320 0 ) ( * 60480 0 )
      NEW Metal2 ( 37440 62160 ) Via2_YX ;
    - Y ( PIN Y ) ( r1_buf_1_1 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 95520 62580 ) ( 106080 * 0 )
      NEW Metal2 ( 95520 62580 ) Via2_YX ;
    - Y_N ( PIN Y_N ) ( r1_buf_1_1 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 96000 63420 ) ( 106080 * 0 )
      NEW Metal2 ( 96000 63420 ) Via2_YX ;
    - n1 ( r0_buf_1_1 A ) ( r0_buf_1_0 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 75840 35700 ) ( 78240 * )
      NEW Metal2 ( 75840 35700 ) Via2_YX
      NEW Metal2 ( 78240 35700 ) Via2_YX ;
    - n1_n ( r0_buf_1_1 A_N ) ( r0_buf_1_0 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 76320 35280 ) ( 78720 * )
      NEW Metal2 ( 76320 35280 ) Via2_XX
      NEW Metal2 ( 78720 35280 ) Via2_XX ;
    - n2 ( r1_buf_1_0 A ) ( r0_buf_1_1 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 95520 34860 ) ( * 35280 0 )
      NEW Metal3 ( 61440 34860 ) ( 95520 * )
      NEW Metal3 ( 58560 60480 ) ( 61440 * )
      NEW Metal2 ( 61440 34860 ) ( * 60480 )
      NEW Metal2 ( 95520 34860 ) Via2_YX
      NEW Metal2 ( 61440 34860 ) Via2_YX
      NEW Metal2 ( 61440 60480 ) Via2_YX
      NEW Metal2 ( 58560 60480 ) Via2_XX ;
    - n2_n ( r1_buf_1_0 A_N ) ( r0_buf_1_1 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 96000 34440 ) ( * 35280 0 )
      NEW Metal3 ( 60960 34440 ) ( 96000 * )
      NEW Metal2 ( 59040 51660 ) ( 60960 * )
      NEW Metal2 ( 59040 51660 ) ( * 60480 0 )
      NEW Metal2 ( 60960 34440 ) ( * 51660 )
      NEW Metal2 ( 96000 34440 ) Via2_YX
      NEW Metal2 ( 60960 34440 ) Via2_YX ;
    - n3 ( r1_buf_1_1 A ) ( r1_buf_1_0 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 75840 60900 ) ( 78240 * )
      NEW Metal2 ( 75840 60900 ) Via2_YX
      NEW Metal2 ( 78240 60900 ) Via2_YX ;
    - n3_n ( r1_buf_1_1 A_N ) ( r1_buf_1_0 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 76320 61320 ) ( 78720 * )
      NEW Metal2 ( 76320 61320 ) Via2_YX
      NEW Metal2 ( 78720 61320 ) Via2_YX ;
    - vcs_1 ( r1_buf_1_1 VCS ) ( r1_buf_1_0 VCS ) ( bias_1 VCS ) + USE SIGNAL
      + ROUTED Metal3 ( 9600 53340 ) ( 96960 * ) ;
END NETS
END DESIGN
