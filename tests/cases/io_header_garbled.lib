/* Garbled IO header, made for the tests */
library (culm_case_io_garbled) {
  capacitive_load_unit (1,pf);
  leakage_power_unit "1pW"
  voltage_map (vdd, 1.2);
  cell (case_pad) {
    leakage_power () {
      value : 10.00;
      when : "!pad";
      related_pg_pin : vdd;
