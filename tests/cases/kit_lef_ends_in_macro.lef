# Test case for tests/test_kit.py, written for it: the file ends inside MACRO cut, after its last pin's END.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO whole
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.5 0.38 1.8 ;
    END
  END A
END whole

MACRO cut
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 0.5 0.8 3.2 ;
    END
  END Y
