/* Hand case for tests/test_clock_edge.py: an excerpt of the kit's typical io Liberty in its form, 3 x 3 tables. */
library (sg13g2_io_typ_1p2V_3p3V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48");
    index_2 ("0.024, 0.048, 0.096");
  }
  cell (sg13g2_IOPadOut4mA) {
    pin (pad) {
      direction : "output";
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        rise_transition (delay_template_3x3) {
          index_1 ("0.12, 0.24, 0.48");
          index_2 ("0.024, 0.048, 0.096");
          values ( \
            "9.1, 9.2, 9.3", \
            "9.4, 9.5, 9.6", \
            "9.7, 9.8, 9.9" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadIn) {
    pad_cell : true;
    dont_use : true;
    cell_footprint : "input";
    pin (p2c) {
      direction : "output";
      output_voltage : "core";
      function : "pad";
      max_capacitance : 0.813522;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.12, 0.24, 0.48");
          index_2 ("0.024, 0.048, 0.096");
          values ( \
            "0.0829273, 0.101695, 0.13584", \
            "0.0829283, 0.101696, 0.135841", \
            "0.0829293, 0.101697, 0.135842" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.12, 0.24, 0.48");
          index_2 ("0.024, 0.048, 0.096");
          values ( \
            "0.0627496, 0.0960629, 0.163818", \
            "0.0659365, 0.100241, 0.169105", \
            "0.0712358, 0.104239, 0.171815" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.12, 0.24, 0.48");
          index_2 ("0.024, 0.048, 0.096");
          values ( \
            "0.449604, 0.477094, 0.518977", \
            "0.492961, 0.520273, 0.56209", \
            "0.615137, 0.642508, 0.684446" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.12, 0.24, 0.48");
          index_2 ("0.024, 0.048, 0.096");
          values ( \
            "0.13202, 0.157585, 0.202799", \
            "0.132021, 0.157586, 0.203179", \
            "0.132022, 0.157587, 0.20318" \
          );
        }
      }
    }
    pin (pad) {
      direction : "input";
      input_voltage : "pad";
      capacitance : 1.8;
    }
  }
}
