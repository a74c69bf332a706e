library (adkin_case) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.29.16;
  }
}
