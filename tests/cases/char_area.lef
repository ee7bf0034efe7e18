# Test input written for tests/test_characterise.py: a hand LEF macro of 1.92 um by 3.78 um.
VERSION 5.7 ;
MACRO hand_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
END hand_cell
END LIBRARY
