/* Test input written for tests/test_liberty.py: a Liberty file whose cell group is never closed. */
library (garbled_lib) {
  time_unit : "1ns";
  cell (hand_inv) {
    area : 5.4432;
    pin (Y) {
      direction : output;
    }
