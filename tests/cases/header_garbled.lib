/* Test case for culm/header.py, written for the test (not from the kit).
   A garbled library: a unit attribute without its ':' and value, and the library group not closed. */
library (culm_case_garbled) {
  capacitive_load_unit (1,pf);
  leakage_power_unit "1pW"
  time_unit : "1ns";
  cell (case_inv) {
    cell_leakage_power : 20.00;
