/* comment before the library */
library (adkin_case) {
  define (drive_class, cell, string);
  capacitive_load_unit (1,ff);
  nom_voltage : 0.70;
  cell (ICGx1_ASAP7_75t_R) {
    area : 0.2916 ; /* trailing comment */
    drive_class : "x1";
    statetable ("CLK ENA SE", "IQ") { \
       table : "L L L : - : L , \
                H - - : - : N "; }
    pin (GCLK) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : combinational_rise;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44");
          values ( \
            "-1.5e-05, 2", \
            "3, 4" \
          );
        }
      }
    }
  }
}
