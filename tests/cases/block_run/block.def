VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 50400 50400 ) ;
ROW ROW_0 tl_site 4800 6720 N DO 85 BY 1 STEP 480 0 ;
ROW ROW_1 tl_site 4800 10080 FS DO 85 BY 1 STEP 480 0 ;
ROW ROW_2 tl_site 4800 13440 N DO 85 BY 1 STEP 480 0 ;
ROW ROW_3 tl_site 4800 16800 FS DO 85 BY 1 STEP 480 0 ;
ROW ROW_4 tl_site 4800 20160 N DO 85 BY 1 STEP 480 0 ;
ROW ROW_5 tl_site 4800 23520 FS DO 85 BY 1 STEP 480 0 ;
ROW ROW_6 tl_site 4800 26880 N DO 85 BY 1 STEP 480 0 ;
ROW ROW_7 tl_site 4800 30240 FS DO 85 BY 1 STEP 480 0 ;
ROW ROW_8 tl_site 4800 33600 N DO 85 BY 1 STEP 480 0 ;
ROW ROW_9 tl_site 4800 36960 FS DO 85 BY 1 STEP 480 0 ;
ROW ROW_10 tl_site 4800 40320 N DO 85 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - TAP_TAPCELL_ROW_0_0 tl_tap + SOURCE DIST + FIXED ( 24000 6720 ) N ;
    - u0 tl_buf_1 + PLACED ( 8640 16800 ) FS ;
    - u1 tl_buf_2 + PLACED ( 10560 16800 ) FS ;
    - u_hi tl_tiehi + PLACED ( 36000 26880 ) FN ;
END COMPONENTS
PINS 2 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 14910 ) N ;
    - hi + NET hi + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 50040 29190 ) N ;
END PINS
NETS 2 ;
    - a ( PIN a ) ( u0 A ) + USE SIGNAL
      + ROUTED Metal3 ( 720 14910 0 ) ( 8880 * )
      NEW Metal2 ( 8880 14910 ) ( * 18900 )
      NEW Metal2 ( 8880 14910 ) Via2_YX
      NEW Metal1 ( 8880 18900 ) Via1_YY ;
    - n1 ( u1 A ) ( u0 X ) + USE SIGNAL
      + ROUTED Metal2 ( 10800 18900 ) ( * 19110 )
      NEW Metal2 ( 10320 19110 ) ( 10800 * )
      NEW Metal2 ( 10320 19110 ) ( * 19320 )
      NEW Metal1 ( 10800 18900 ) Via1_YY
      NEW Metal1 ( 10320 19320 ) Via1_XY ;
END NETS
END DESIGN
