/* IO header whose pad holds both leakage forms, made for the tests */
library (culm_case_io_both) {
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (vss, 0);
  voltage_map (iovss, 0);
  default_cell_leakage_power : 0;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (culm_case_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : culm_case_typ;
  cell (case_pad) {
    pad_cell : true;
    cell_leakage_power : 20.00;
    leakage_power () {
      value : 10.00;
      when : "!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 30.00;
      when : "pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 20.00;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : input;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
    }
  }
}
