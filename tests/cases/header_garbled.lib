/* Garbled header, made for the tests */
library (culm_case_garbled) {
  capacitive_load_unit (1,pf);
  leakage_power_unit "1pW"
  time_unit : "1ns";
  cell (case_inv) {
    cell_leakage_power : 20.00;
