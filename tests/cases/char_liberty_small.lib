library (shd_trial) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (trial_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.02, 0.08");
  }
  type (trial_bus_2) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }
  cell (shd_trial) {
    area : 12.5;
    bus (EN) {
      bus_type : trial_bus_2;
      direction : input;
      pin (EN[0]) {
        capacitance : 0.0021;
      }
      pin (EN[1]) {
        capacitance : 0.0034;
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0058;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!(EN[0]|EN[1])";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "EN[0]&!EN[1]";
        cell_rise (trial_delay) {
          values ( \
            "0.11, 0.12, 0.13", \
            "0.21, 0.22, 0.23" \
          );
        }
      }
      timing () {
        related_pin : "EN[0]";
        timing_type : three_state_disable;
        cell_fall (trial_disable) {
          index_1 ("0.02, 0.1");
          values ("0.31, 0.32");
        }
      }
    }
  }
}
