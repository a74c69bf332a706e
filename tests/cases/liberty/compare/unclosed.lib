library (compare_unclosed) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (FLOPA) {
    pin (CLK) {
      capacitance : 0.52;
    }
}
