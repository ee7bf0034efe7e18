# Test input written for tests/test_characterise.py: a hand LEF macro without its SIZE line.
VERSION 5.7 ;
MACRO hand_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END hand_cell
END LIBRARY
