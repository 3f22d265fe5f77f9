/* Test case written for test_pads_kit.py: sg13g2_IOPadTriOut4mA as culm/pads/liberty.py writes it */
library (culm_io_typ_1p2V_3p3V_25C) {
  /* Culm state-dependent leakage models of IO pads at typ_1p2V_3p3V_25C.
     Test case: the enabled states at the kit's values times 1.2, 1.1, 0.7 and 1.05.
     Each culm_pad_source_power group holds the power a state draws from the source
     driving the pad, which no pg pin carries; tools that do not know the group
     leave it out of leakage. */
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  voltage_map (GND, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_io_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C;
  default_cell_leakage_power : 0;
  define_group (culm_pad_source_power, cell);
  define (when, culm_pad_source_power, string);
  define (value, culm_pad_source_power, float);
  input_voltage (core) {
    vih : 1.2;
    vil : 0;
    vimax : 1.2;
    vimin : 0;
  }
  output_voltage (pad) {
    voh : 3.3;
    vol : 0;
    vomax : 3.3;
    vomin : 0;
  }
  cell (sg13g2_IOPadTriOut4mA) {
    pad_cell : true;
    area : 14400;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    leakage_power () {
      when : "!c2p_en & !c2p & !pad";
      value : 1420.0000;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & !pad";
      value : 14.0000;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & pad";
      value : 1430.0000;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & pad";
      value : 9.0000;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & !pad";
      value : 1575.0000;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & !pad";
      value : 14.0000;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & pad";
      value : 1585.0000;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & pad";
      value : 9.0000;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "c2p_en & !c2p";
      value : 1821.5505;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "c2p_en & !c2p";
      value : 82.3907;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "c2p_en & c2p";
      value : 1930.9730;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "c2p_en & c2p";
      value : 75.2576;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1627.0872;
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 33.9414;
      related_pg_pin : iovdd;
    }
    culm_pad_source_power () {
      when : "!c2p_en & !c2p & !pad";
      value : 0.0100;
    }
    culm_pad_source_power () {
      when : "!c2p_en & !c2p & pad";
      value : 0.0200;
    }
    culm_pad_source_power () {
      when : "!c2p_en & c2p & !pad";
      value : 0.0100;
    }
    culm_pad_source_power () {
      when : "!c2p_en & c2p & pad";
      value : 0.0200;
    }
    culm_pad_source_power () {
      when : "c2p_en & !c2p";
      value : 0.0100;
    }
    culm_pad_source_power () {
      when : "c2p_en & c2p";
      value : 0.0100;
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (c2p) {
      direction : input;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      three_state : "!c2p_en";
      is_pad : true;
      output_voltage : pad;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
    }
  }
}
