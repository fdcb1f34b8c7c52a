# Hand-written test input for emtal/block.py: two rows, one tap in each,
# and two logic cells whose reach to the taps the tests move.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 10000 ) ;
ROW ROW_0 emtal7t 0 2380 N DO 80 BY 1 STEP 460 0 ;
ROW ROW_1 emtal7t 0 4760 FS DO 80 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - TAP_0 emtal_tap + SOURCE DIST + FIXED ( 18400 2380 ) N ;
    - TAP_1 emtal_tap + SOURCE DIST + FIXED ( 18400 4760 ) FS ;
    - u0 emtal_nand2_1 + PLACED ( 5980 2380 ) N ;
    - u1 emtal_nand2_1 + PLACED ( 30360 4760 ) FS ;
    - FILL_0 emtal_fill_1 + SOURCE DIST + PLACED ( 0 2380 ) N ;
END COMPONENTS
END DESIGN
