# Test case for tests/test_pinphase.py, written for it: eight of the nine single-cut DEFAULT Via1 definitions (no Via1_YY),
# with the Metal1 pads of the platform's sg13g2_tech.lef (XX 0.29 x 0.21 um, YX 0.21 x 0.29 um, s 0.29 x 0.29 um).
VERSION 5.8 ;

Via  Via1_XX DEFAULT
  RESISTANCE  20.00 ;
  LAYER Metal1 ;
      RECT -0.145 -0.105 0.145 0.105 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
      RECT -0.145 -0.1 0.145 0.1 ;
  END Via1_XX

Via  Via1_XX_s DEFAULT
  RESISTANCE  20.00 ;
  LAYER Metal1 ;
      RECT -0.145 -0.105 0.145 0.105 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
      RECT -0.36 -0.1 0.36 0.1 ;
  END Via1_XX_s

Via  Via1_XY DEFAULT
  RESISTANCE  20.00 ;
  LAYER Metal1 ;
      RECT -0.145 -0.105 0.145 0.105 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
      RECT -0.1 -0.145 0.1 0.145 ;
  END Via1_XY

Via  Via1_XY_s DEFAULT
  RESISTANCE  20.00 ;
  LAYER Metal1 ;
      RECT -0.145 -0.105 0.145 0.105 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
      RECT -0.1 -0.36 0.1 0.36 ;
  END Via1_XY_s

Via  Via1_YX DEFAULT
  RESISTANCE  20.00 ;
  LAYER Metal1 ;
      RECT -0.105 -0.145 0.105 0.145 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
      RECT -0.145 -0.1 0.145 0.1 ;
  END Via1_YX

Via  Via1_YX_s DEFAULT
  RESISTANCE  20.00 ;
  LAYER Metal1 ;
      RECT -0.105 -0.145 0.105 0.145 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
      RECT -0.36 -0.1 0.36 0.1 ;
  END Via1_YX_s

Via  Via1_YY_s DEFAULT
  RESISTANCE  20.00 ;
  LAYER Metal1 ;
      RECT -0.105 -0.145 0.105 0.145 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
      RECT -0.1 -0.36 0.1 0.36 ;
  END Via1_YY_s

Via  Via1_s DEFAULT
  RESISTANCE  20.00 ;
  LAYER Metal1 ;
      RECT -0.145 -0.145 0.145 0.145 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
      RECT -0.19 -0.19 0.19 0.19 ;
  END Via1_s

END LIBRARY
