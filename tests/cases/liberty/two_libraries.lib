library (adkin_case) {
  nom_voltage : 0.7;
}
library (adkin_case_other) {
  nom_voltage : 0.7;
}
