/* Generated file, not to be edited: written by `culm merge --corner typ_1p20V_25C --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_slgcp_1` (culm.liberty.merge)
   from 5 per-cell file(s); 5 cell(s) written. */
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
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261222T2016Z-2d040ce; written in run 20261222T2016Z-2d040ce. */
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
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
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
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261222T2016Z-2d040ce; written in run 20261222T2016Z-2d040ce. */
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
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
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
      value : 567.9632;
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
      value : 568.2658;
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
      value : 567.2881;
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
  cell (sg13g2_dlhq_1) {
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261222T2016Z-2d040ce; written in run 20261222T2016Z-2d040ce. */
    area : 30.8448;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 346.9806;
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
    leakage_power () {
      when : "!D & !GATE & !Q";
      value : 332.5903;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !GATE & Q";
      value : 317.5096;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & GATE";
      value : 360.5818;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !GATE & !Q";
      value : 395.0349;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !GATE & Q";
      value : 328.7843;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE";
      value : 347.3830;
      related_pg_pin : VDD;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_dllrq_1) {
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261222T2016Z-2d040ce; written in run 20261222T2016Z-2d040ce. */
    area : 29.0304;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 376.4807;
    latch (IQ,IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }
    leakage_power () {
      when : "!D & !GATE_N & !RESET_B";
      value : 353.7861;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !GATE_N & RESET_B";
      value : 374.0488;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & GATE_N & !RESET_B";
      value : 329.9812;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & GATE_N & RESET_B & !Q";
      value : 350.2440;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & GATE_N & RESET_B & Q";
      value : 379.9679;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !GATE_N & !RESET_B";
      value : 350.8514;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !GATE_N & RESET_B";
      value : 414.4305;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE_N & !RESET_B";
      value : 396.6125;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE_N & RESET_B & !Q";
      value : 416.8752;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE_N & RESET_B & Q";
      value : 398.0090;
      related_pg_pin : VDD;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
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
  }
  cell (sg13g2_slgcp_1) {
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261222T2016Z-2d040ce; written in run 20261222T2016Z-2d040ce. */
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 406.1880;
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "GATE | SCE";
    }
    leakage_power () {
      when : "!CLK & !GATE & !SCE";
      value : 379.2018;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !GATE & SCE";
      value : 340.2763;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & GATE & !SCE";
      value : 362.9911;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & GATE & SCE";
      value : 332.2897;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !GATE & !SCE & !GCLK";
      value : 394.4783;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !GATE & !SCE & GCLK";
      value : 469.3305;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !GATE & SCE & !GCLK";
      value : 445.7091;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !GATE & SCE & GCLK";
      value : 409.7017;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & GATE & !SCE & !GCLK";
      value : 468.4239;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & GATE & !SCE & GCLK";
      value : 432.4165;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & GATE & SCE & !GCLK";
      value : 437.7225;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & GATE & SCE & GCLK";
      value : 401.7151;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SCE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      function : "CLK & IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
