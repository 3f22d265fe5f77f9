/* Generated file, not to be edited: written by `culm merge --corner typ_1p20V_25C --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2` (culm.liberty.merge)
   from 2 per-cell file(s); 2 cell(s) written. */
library (culm_typ_1p20V_25C) {
  /* Culm state-dependent leakage models at typ_1p20V_25C. Each cell's comment names the source of its values. */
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
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261222T1822Z-b1a3bf3; written in run 20261222T1822Z-b1a3bf3. */
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 527.8430;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B";
      value : 454.4108;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 482.0486;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & Q";
      value : 610.7782;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B";
      value : 453.4331;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !Q";
      value : 593.0529;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 586.3207;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B";
      value : 453.7357;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !Q";
      value : 486.4807;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & Q";
      value : 594.3992;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B";
      value : 452.7580;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !Q";
      value : 561.7758;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & Q";
      value : 604.9217;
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
  cell (sg13g2_dfrbp_2) {
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261222T1822Z-b1a3bf3; written in run 20261222T1822Z-b1a3bf3. */
    area : 54.432;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 641.3068;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B";
      value : 568.9408;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 596.5786;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & Q";
      value : 722.1096;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B";
      value : 567.9631;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !Q";
      value : 707.5829;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 697.6522;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B";
      value : 568.2657;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !Q";
      value : 601.0108;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & Q";
      value : 705.7307;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B";
      value : 567.2880;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !Q";
      value : 676.3058;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & Q";
      value : 716.2531;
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
