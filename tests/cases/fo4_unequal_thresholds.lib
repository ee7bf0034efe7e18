/* A Liberty header written as a test input for tests/test_fo4.py: every rise threshold differs from its fall threshold. */
library (fo4_unequal_thresholds) {
  input_threshold_pct_fall : 55;
  input_threshold_pct_rise : 45;
  output_threshold_pct_fall : 60;
  output_threshold_pct_rise : 40;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 15;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 85;
  slew_upper_threshold_pct_rise : 90;
  cell (no_cell) {
  }
}
