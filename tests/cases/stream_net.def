# ==============================================================================
# stream_net.def : small routed block for the stream test
# ==============================================================================
# Hand-written test input, not written by a router. It holds a nand2_1 on an N
# row and a tap on an FS row, the VGND and VPWR rails with a met4 strap and a
# generated via stack down to met1, and net a from a met2 port to pin A of u1
# through met2, M1M2_PR, met1 and L1M1_PR.

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stream_net ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4600 4760 ) ;

ROW ROW_0 emtal7t 0 0    N  DO 10 BY 1 STEP 460 0 ;
ROW ROW_1 emtal7t 0 2380 FS DO 10 BY 1 STEP 460 0 ;

VIAS 3 ;
    - via_1600x480 + VIARULE M1M2_PR + CUTSIZE 150 150 + LAYERS met1 via met2 + CUTSPACING 170 170 + ENCLOSURE 85 165 55 85 + ROWCOL 1 4 ;
    - via2_1600x480 + VIARULE M2M3_PR + CUTSIZE 200 200 + LAYERS met2 via2 met3 + CUTSPACING 200 200 + ENCLOSURE 40 140 65 65 + ROWCOL 1 4 ;
    - via3_1600x480 + VIARULE M3M4_PR + CUTSIZE 200 200 + LAYERS met3 via3 met4 + CUTSPACING 200 200 + ENCLOSURE 90 60 100 65 + ROWCOL 1 4 ;
END VIAS

COMPONENTS 2 ;
    - u1 emtal_nand2_1 + PLACED ( 460 0 ) N ;
    - tap0 emtal_tap + PLACED ( 2760 2380 ) FS ;
END COMPONENTS

PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -330 ) ( 70 330 )
        + FIXED ( 1150 4430 ) N ;
END PINS

SPECIALNETS 2 ;
    - VGND ( * VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 0 ) ( 4600 0 )
        NEW met1 480 + SHAPE FOLLOWPIN ( 0 4760 ) ( 4600 4760 ) ;
    - VPWR ( * VPWR ) + USE POWER
      + ROUTED met4 1600 + SHAPE STRIPE ( 3680 0 ) ( 3680 4760 )
        NEW met4 0 + SHAPE STRIPE ( 3680 2380 ) via3_1600x480
        NEW met3 0 + SHAPE STRIPE ( 3680 2380 ) via2_1600x480
        NEW met2 0 + SHAPE STRIPE ( 3680 2380 ) via_1600x480
        NEW met1 480 + SHAPE FOLLOWPIN ( 0 2380 ) ( 4600 2380 ) ;
END SPECIALNETS

NETS 1 ;
    - a ( PIN a ) ( u1 A ) + USE SIGNAL
      + ROUTED met2 ( 1150 4430 ) ( * 1190 ) M1M2_PR
        NEW met1 ( 1150 1190 ) ( 1605 * ) L1M1_PR ;
END NETS

END DESIGN
