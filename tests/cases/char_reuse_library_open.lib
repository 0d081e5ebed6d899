library (shd_trial) {
  time_unit : "1ns";
  cell (shd_trial) {
    area : 10.886;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
