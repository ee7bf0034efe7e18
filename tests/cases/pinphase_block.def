# Test case for tests/test_pinphase.py, written for it: two rows of two sites and the platform's track pitches.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4200 8160 ) ;
ROW ROW_0 CoreSite 0 0 N DO 2 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 2 BY 1 STEP 480 0 ;
TRACKS X 480 DO 8 STEP 480 LAYER Metal1 ;
TRACKS Y 480 DO 16 STEP 480 LAYER Metal1 ;
TRACKS X 420 DO 9 STEP 420 LAYER Metal2 ;
TRACKS Y 420 DO 19 STEP 420 LAYER Metal2 ;
COMPONENTS 0 ;
END COMPONENTS
END DESIGN
