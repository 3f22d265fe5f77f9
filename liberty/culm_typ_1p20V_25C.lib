/* Generated file, not to be edited: written by `culm merge --corner typ_1p20V_25C --cells sg13g2_dfrbp_1` (culm.liberty.merge)
   from 1 per-cell file(s); 1 cell(s) written. */
library (culm_typ_1p20V_25C) {
  /* leakage_power values: direct ngspice results (culm reference, mos_tt, 1.2 V, 25 degC), run 20261222T1537Z-d146e78; not the surrogate. */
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
    cell_leakage_power : 527.6633;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B";
      value : 454.2939;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 481.8893;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & Q";
      value : 610.5836;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B";
      value : 453.3197;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !Q";
      value : 592.9039;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 586.1048;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B";
      value : 453.5293;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !Q";
      value : 486.2323;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & Q";
      value : 594.2497;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B";
      value : 452.5552;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !Q";
      value : 561.5351;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & Q";
      value : 604.7625;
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
