library (adkin_case) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      function : "IQN;
    }
  }
}
