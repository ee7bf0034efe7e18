# Test case for tests/test_pinphase.py, written for it: pinphase_block.def without its TRACKS lines.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4200 8160 ) ;
ROW ROW_0 CoreSite 0 0 N DO 2 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 2 BY 1 STEP 480 0 ;
COMPONENTS 0 ;
END COMPONENTS
END DESIGN
