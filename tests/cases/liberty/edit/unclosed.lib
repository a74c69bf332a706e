library (edit_unclosed) {
  time_unit : "1ps";
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
}
