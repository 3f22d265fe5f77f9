/* Generated file, not to be edited: written by `culm pad-write --corners typ_1p2V_3p3V_25C --pads sg13g2_IOPadIn sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut30mA sg13g2_IOPadInOut4mA sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA` (culm.pads.run.write) */
library (culm_io_typ_1p2V_3p3V_25C) {
  /* Culm state-dependent leakage models of IO pads at typ_1p2V_3p3V_25C.
     leakage_power values: Culm surrogate at mos_tt, 1.2 V core, 3.3 V IO, 25 degC, pad device tables of sweep run 20261225T0500Z-29f805a-dirty, 20261225T0500Z-29f805a-dirty; written in run 20261225T0742Z-cccf39b-dirty.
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
      value : 4472.1925;
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      capacitance : 0.112211;
      rise_capacitance : 0.112211;
      fall_capacitance : 0.112211;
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
  cell (sg13g2_IOPadOut30mA) {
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
      when : "!c2p";
      value : 407.3285;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p";
      value : 1619.6079;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "c2p";
      value : 601.6036;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "c2p";
      value : 2992.2806;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 504.4660;
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 2305.9442;
      related_pg_pin : iovdd;
    }
    culm_pad_source_power () {
      when : "!c2p";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "c2p";
      value : 0.0000;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.040915;
      rise_capacitance : 0.041224;
      fall_capacitance : 0.040605;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      is_pad : true;
      output_voltage : pad;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
    }
  }
  cell (sg13g2_IOPadTriOut30mA) {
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
      value : 1414.0221;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & !pad";
      value : 131.2749;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & pad";
      value : 1414.0221;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & pad";
      value : 5.7027;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & !pad";
      value : 1567.4884;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & !pad";
      value : 131.2749;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & pad";
      value : 1567.4884;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & pad";
      value : 5.7027;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "c2p_en & !c2p";
      value : 1715.8583;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "c2p_en & !c2p";
      value : 1619.6079;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "c2p_en & c2p";
      value : 1736.5247;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "c2p_en & c2p";
      value : 2992.2806;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1569.2340;
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 814.3073;
      related_pg_pin : iovdd;
    }
    culm_pad_source_power () {
      when : "!c2p_en & !c2p & !pad";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "!c2p_en & !c2p & pad";
      value : 2984.5401;
    }
    culm_pad_source_power () {
      when : "!c2p_en & c2p & !pad";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "!c2p_en & c2p & pad";
      value : 2984.5401;
    }
    culm_pad_source_power () {
      when : "c2p_en & !c2p";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "c2p_en & c2p";
      value : 0.0000;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.027229;
      rise_capacitance : 0.026717;
      fall_capacitance : 0.027741;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.033200;
      rise_capacitance : 0.033608;
      fall_capacitance : 0.032791;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      three_state : "!c2p_en";
      is_pad : true;
      capacitance : 0.218084;
      rise_capacitance : 0.218084;
      fall_capacitance : 0.218084;
      output_voltage : pad;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
    }
  }
  cell (sg13g2_IOPadInOut4mA) {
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
      value : 1714.9503;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & !pad";
      value : 22.4457;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & pad";
      value : 1617.9713;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & pad";
      value : 5.7027;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & !pad";
      value : 1868.4165;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & !pad";
      value : 22.4457;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & pad";
      value : 1771.4375;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & pad";
      value : 5.7027;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "c2p_en & !c2p";
      value : 2016.7865;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "c2p_en & !c2p";
      value : 1510.7787;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "c2p_en & c2p";
      value : 1940.4738;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "c2p_en & c2p";
      value : 4480.3385;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1821.6726;
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 1007.9023;
      related_pg_pin : iovdd;
    }
    culm_pad_source_power () {
      when : "!c2p_en & !c2p & !pad";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "!c2p_en & !c2p & pad";
      value : 4472.5980;
    }
    culm_pad_source_power () {
      when : "!c2p_en & c2p & !pad";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "!c2p_en & c2p & pad";
      value : 4472.5980;
    }
    culm_pad_source_power () {
      when : "c2p_en & !c2p";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "c2p_en & c2p";
      value : 0.0000;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.027229;
      rise_capacitance : 0.026717;
      fall_capacitance : 0.027741;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.033200;
      rise_capacitance : 0.033608;
      fall_capacitance : 0.032791;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "!c2p_en";
      is_pad : true;
      capacitance : 0.128819;
      rise_capacitance : 0.128819;
      fall_capacitance : 0.128819;
      input_voltage : pad;
      output_voltage : pad;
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
  cell (sg13g2_IOPadInOut16mA) {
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
      value : 1714.9503;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & !pad";
      value : 72.6746;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & pad";
      value : 1617.9713;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & pad";
      value : 5.7027;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & !pad";
      value : 1868.4165;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & !pad";
      value : 72.6746;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & pad";
      value : 1771.4375;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & pad";
      value : 5.7027;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "c2p_en & !c2p";
      value : 2016.7865;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "c2p_en & !c2p";
      value : 1561.0076;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "c2p_en & c2p";
      value : 1940.4738;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "c2p_en & c2p";
      value : 4481.5550;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1821.6726;
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 1033.2195;
      related_pg_pin : iovdd;
    }
    culm_pad_source_power () {
      when : "!c2p_en & !c2p & !pad";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "!c2p_en & !c2p & pad";
      value : 4473.8145;
    }
    culm_pad_source_power () {
      when : "!c2p_en & c2p & !pad";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "!c2p_en & c2p & pad";
      value : 4473.8145;
    }
    culm_pad_source_power () {
      when : "c2p_en & !c2p";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "c2p_en & c2p";
      value : 0.0000;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.027229;
      rise_capacitance : 0.026717;
      fall_capacitance : 0.027741;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.033200;
      rise_capacitance : 0.033608;
      fall_capacitance : 0.032791;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "!c2p_en";
      is_pad : true;
      capacitance : 0.178645;
      rise_capacitance : 0.178645;
      fall_capacitance : 0.178645;
      input_voltage : pad;
      output_voltage : pad;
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
  cell (sg13g2_IOPadInOut30mA) {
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
      value : 1714.9503;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & !pad";
      value : 131.2749;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & pad";
      value : 1617.9713;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & !c2p & pad";
      value : 5.7027;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & !pad";
      value : 1868.4165;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & !pad";
      value : 131.2749;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & pad";
      value : 1771.4375;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "!c2p_en & c2p & pad";
      value : 5.7027;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "c2p_en & !c2p";
      value : 2016.7865;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "c2p_en & !c2p";
      value : 1619.6079;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      when : "c2p_en & c2p";
      value : 1940.4738;
      related_pg_pin : vdd;
    }
    leakage_power () {
      when : "c2p_en & c2p";
      value : 4482.9742;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1821.6726;
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 1062.7562;
      related_pg_pin : iovdd;
    }
    culm_pad_source_power () {
      when : "!c2p_en & !c2p & !pad";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "!c2p_en & !c2p & pad";
      value : 4475.2337;
    }
    culm_pad_source_power () {
      when : "!c2p_en & c2p & !pad";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "!c2p_en & c2p & pad";
      value : 4475.2337;
    }
    culm_pad_source_power () {
      when : "c2p_en & !c2p";
      value : 0.0000;
    }
    culm_pad_source_power () {
      when : "c2p_en & c2p";
      value : 0.0000;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.027229;
      rise_capacitance : 0.026717;
      fall_capacitance : 0.027741;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.033200;
      rise_capacitance : 0.033608;
      fall_capacitance : 0.032791;
      input_voltage : core;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "!c2p_en";
      is_pad : true;
      capacitance : 0.236774;
      rise_capacitance : 0.236774;
      fall_capacitance : 0.236774;
      input_voltage : pad;
      output_voltage : pad;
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
