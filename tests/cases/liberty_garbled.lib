/* Garbled library, made for the tests */
library (culm_case_garbled) {
  leakage_power_unit : "1pW";
  cell (sg13g2_dfrbp_1) {
    cell_leakage_power : 20.0000;
    leakage_power () {
      when : "!CLK & !D & !RESET_B";
      value 10.0000;
    }
}
