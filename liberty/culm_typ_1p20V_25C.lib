/* Generated file, not to be edited: written by `culm merge --corner typ_1p20V_25C --cells sg13g2_dfrbp_1` (culm.liberty.merge)
   from 1 per-cell file(s); 1 cell(s) written. */
library (culm_typ_1p20V_25C) {
  /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261222T1708Z-348e247; written in run 20261222T1708Z-348e247. */
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 526.9957;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B";
      value : 453.7159;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 481.3073;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & Q";
      value : 609.7043;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B";
      value : 452.7226;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !Q";
      value : 592.0459;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 585.3448;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B";
      value : 453.0677;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !Q";
      value : 485.7515;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & Q";
      value : 593.4124;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B";
      value : 452.0745;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !Q";
      value : 560.8734;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & Q";
      value : 603.9278;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
