/* Hand case for tests/test_clock_nets.py: an excerpt in the kit Liberty's form, capacitances in pF. */
library (hand_kit) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  cell (sg13g2_dfrbp_1) {
    area : 48.9888;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0028;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_sdfbbp_1) {
    area : 63.5;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0030;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.0052;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
      preset : "!SET_B";
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
