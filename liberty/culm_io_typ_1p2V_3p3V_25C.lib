/* Generated file, not to be edited: written by `culm pad-write --corners typ_1p2V_3p3V_25C --pads sg13g2_IOPadIn` (culm.pads.run.write) */
library (culm_io_typ_1p2V_3p3V_25C) {
  /* Culm state-dependent leakage models of IO pads at typ_1p2V_3p3V_25C.
     leakage_power values: Culm surrogate at mos_tt, 1.2 V core, 3.3 V IO, 25 degC, pad device tables of sweep run 20261224T0853Z-89316c7; written in run 20261224T1048Z-ad931ab-dirty.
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
  input_voltage (pad) {
    vih : 3.3;
    vil : 0;
    vimax : 3.3;
    vimin : 0;
  }
  output_voltage (core) {
    voh : 1.2;
    vol : 0;
    vomax : 1.2;
    vomin : 0;
  }
  cell (sg13g2_IOPadIn) {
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
      when : "!pad";
      value : 300.9282;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!pad";
      value : 0.0000;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "pad";
      value : 203.9491;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "pad";
      value : 0.0000;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 252.4386;
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 0.0000;
      related_pg_pin : iovdd;
    }
    culm_pad_source_power () {
      when : "!pad";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "pad";
      value : 4472.1936;
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      input_voltage : pad;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      output_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
  }
}
