library (shd_trial) {
  time_unit : "1ns";
  cell (shd_trial_other) {
    area : 9.5;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
  }
}
