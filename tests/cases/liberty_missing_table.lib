/* Test input written for tests/test_liberty.py: a hand cell whose timing has no fall_transition table. */
library (missing_lib) {
  cell (hand_inv) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_7x7) { index_1 ("0.1, 0.2"); index_2 ("0.001, 0.01"); values ("0.011, 0.012", "0.021, 0.022"); }
        rise_transition (delay_7x7) { index_1 ("0.1, 0.2"); index_2 ("0.001, 0.01"); values ("0.031, 0.032", "0.041, 0.042"); }
        cell_fall (delay_7x7) { index_1 ("0.1, 0.2"); index_2 ("0.001, 0.01"); values ("0.051, 0.052", "0.061, 0.062"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) { index_1 ("0.1, 0.2"); index_2 ("0.001, 0.01"); values ("0.0011, 0.0012", "0.0021, 0.0022"); }
        fall_power (energy_7x7) { index_1 ("0.1, 0.2"); index_2 ("0.001, 0.01"); values ("0.0031, 0.0032", "0.0041, 0.0042"); }
      }
    }
  }
}
