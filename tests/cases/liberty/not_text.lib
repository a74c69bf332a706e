library (adkin_case) {
  comment : "ÿ";
}
