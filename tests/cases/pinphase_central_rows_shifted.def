# Test case for tests/test_layout.py: tests/cases/pinphase_central_rows.def with every ROW's y origin raised by one
# row height (3780 nm), each row keeping its orientation, so that the block's rows start one row higher: the N
# rows take the row phases the FS rows had and the reverse (the other possible set of Metal1 track y positions).
# Written from that file by adding 3780 to each ROW's y; its TRACKS and other lines are copied unchanged.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN central ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 95415 95415 ) ;
ROW ROW_0 CoreSite 17760 22680 N DO 125 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 17760 26460 FS DO 125 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 17760 30240 N DO 125 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 17760 34020 FS DO 125 BY 1 STEP 480 0 ;
ROW ROW_4 CoreSite 17760 37800 N DO 125 BY 1 STEP 480 0 ;
ROW ROW_5 CoreSite 17760 41580 FS DO 125 BY 1 STEP 480 0 ;
ROW ROW_6 CoreSite 17760 45360 N DO 125 BY 1 STEP 480 0 ;
ROW ROW_7 CoreSite 17760 49140 FS DO 125 BY 1 STEP 480 0 ;
ROW ROW_8 CoreSite 17760 52920 N DO 125 BY 1 STEP 480 0 ;
ROW ROW_9 CoreSite 17760 56700 FS DO 125 BY 1 STEP 480 0 ;
ROW ROW_10 CoreSite 17760 60480 N DO 125 BY 1 STEP 480 0 ;
ROW ROW_11 CoreSite 17760 64260 FS DO 125 BY 1 STEP 480 0 ;
ROW ROW_12 CoreSite 17760 68040 N DO 125 BY 1 STEP 480 0 ;
ROW ROW_13 CoreSite 17760 71820 FS DO 125 BY 1 STEP 480 0 ;
ROW ROW_14 CoreSite 17760 75600 N DO 125 BY 1 STEP 480 0 ;
TRACKS X 480 DO 198 STEP 480 LAYER Metal1 ;
TRACKS Y 480 DO 198 STEP 480 LAYER Metal1 ;
TRACKS X 420 DO 226 STEP 420 LAYER Metal2 ;
TRACKS Y 420 DO 226 STEP 420 LAYER Metal2 ;
TRACKS X 480 DO 198 STEP 480 LAYER Metal3 ;
TRACKS Y 480 DO 198 STEP 480 LAYER Metal3 ;
TRACKS X 420 DO 226 STEP 420 LAYER Metal4 ;
TRACKS Y 420 DO 226 STEP 420 LAYER Metal4 ;
TRACKS X 3480 DO 27 STEP 3480 LAYER Metal5 ;
TRACKS Y 480 DO 198 STEP 480 LAYER Metal5 ;
TRACKS X 1460 DO 41 STEP 2280 LAYER TopMetal1 ;
TRACKS Y 1460 DO 41 STEP 2280 LAYER TopMetal1 ;
TRACKS X 2000 DO 24 STEP 4000 LAYER TopMetal2 ;
TRACKS Y 2000 DO 24 STEP 4000 LAYER TopMetal2 ;
END DESIGN
