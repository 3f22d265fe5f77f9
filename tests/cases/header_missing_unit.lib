/* Header without time_unit, made for the tests */
library (culm_case_missing_unit) {
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (culm_case_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : culm_case_typ;
  cell (case_inv) {
    cell_leakage_power : 20.00;
    leakage_power () {
      value : 10.00;
      when : "!A";
    }
    leakage_power () {
      value : 30.00;
      when : "A";
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
