# Test case for tests/test_pinphase.py, written for it: pinphase_block.def without its ROW lines.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4200 8160 ) ;
TRACKS X 480 DO 8 STEP 480 LAYER Metal1 ;
TRACKS Y 480 DO 16 STEP 480 LAYER Metal1 ;
TRACKS X 420 DO 9 STEP 420 LAYER Metal2 ;
TRACKS Y 420 DO 19 STEP 420 LAYER Metal2 ;
COMPONENTS 0 ;
END COMPONENTS
END DESIGN
