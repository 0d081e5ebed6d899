library (shd_trial) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (trial_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.35");
    index_2 ("0.001, 0.02, 0.08, 0.25");
  }
  lu_table_template (trial_disable) {
    variable_1 : input_net_transition;
    index_1 ("0.02, 0.1, 0.35");
  }
  cell (shd_trial) {
    pin (A) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!EN";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "EN";
        cell_rise (trial_delay) {
          values ( \
            "0.100, 0.101, 0.102, 0.103", \
            "0.110, 0.111, 0.112, 0.113", \
            "0.120, 0.121, 0.122, 0.123" \
          );
        }
        cell_fall (trial_delay) {
          values ( \
            "0.200, 0.201, 0.202, 0.203", \
            "0.210, 0.211, 0.212, 0.213", \
            "0.220, 0.221, 0.222, 0.223" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (trial_disable) {
          values ( \
            "0.300, 0.301, 0.302" \
          );
        }
        cell_fall (trial_disable) {
          values ( \
            "0.400, 0.401, 0.402" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (trial_delay) {
          values ( \
            "0.500, 0.501, 0.502, 0.503", \
            "0.510, 0.511, 0.512, 0.513", \
            "0.520, 0.521, 0.522, 0.523" \
          );
        }
        cell_fall (trial_delay) {
          values ( \
            "0.600, 0.601, 0.602, 0.603", \
            "0.610, 0.611, 0.612, 0.613", \
            "0.620, 0.621, 0.622, 0.623" \
          );
        }
      }
    }
  }
  cell (shd_trial_single) {
    pin (A) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.700");
        }
        cell_fall (scalar) {
          values ("0.800");
        }
      }
    }
  }
}
