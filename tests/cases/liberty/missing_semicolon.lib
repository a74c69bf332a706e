library (adkin_case) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916 cell_footprint : DFFHQNx1;
    pin (D) {
      direction : input;
    }
  }
}
