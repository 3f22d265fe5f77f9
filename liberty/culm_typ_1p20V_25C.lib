/* Generated file, not to be edited: written by `culm merge --corner typ_1p20V_25C --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_slgcp_1 sg13g2_sdfbbp_1` (culm.liberty.merge)
   from 6 per-cell file(s); 6 cell(s) written. */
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
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0103Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0058Z-e410e90, each pin edging alone from the held state !CLK & !D & RESET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 527.8429;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B";
      value : 454.4106;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 482.0486;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & Q";
      value : 610.7781;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B";
      value : 453.4330;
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
      value : 453.7356;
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
      value : 452.7579;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !Q";
      value : 561.7757;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & Q";
      value : 604.9216;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00371027;
      rise_capacitance : 0.00370237;
      fall_capacitance : 0.00371817;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00171382;
      rise_capacitance : 0.00171103;
      fall_capacitance : 0.00171662;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00379618;
      rise_capacitance : 0.00379643;
      fall_capacitance : 0.00379593;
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
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0103Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0058Z-e410e90, each pin edging alone from the held state !CLK & !D & RESET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
    area : 54.432;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 641.3067;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B";
      value : 568.9407;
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
      value : 567.9630;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !Q";
      value : 707.5829;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 697.6521;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B";
      value : 568.2656;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !Q";
      value : 601.0107;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & Q";
      value : 705.7306;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B";
      value : 567.2879;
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
      capacitance : 0.00371032;
      rise_capacitance : 0.00370248;
      fall_capacitance : 0.00371817;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00171382;
      rise_capacitance : 0.00171103;
      fall_capacitance : 0.00171662;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00379617;
      rise_capacitance : 0.00379642;
      fall_capacitance : 0.00379593;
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
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0103Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0058Z-e410e90, each pin edging alone from the held state !D & !GATE & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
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
      value : 360.5817;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !GATE & !Q";
      value : 395.0349;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !GATE & Q";
      value : 328.7842;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE";
      value : 347.3829;
      related_pg_pin : VDD;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00275897;
      rise_capacitance : 0.0027514;
      fall_capacitance : 0.00276655;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.00317698;
      rise_capacitance : 0.00315994;
      fall_capacitance : 0.00319403;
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
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0104Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0058Z-e410e90, each pin edging alone from the held state !D & GATE_N & RESET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
    area : 29.0304;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 376.4806;
    latch (IQ,IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }
    leakage_power () {
      when : "!D & !GATE_N & !RESET_B";
      value : 353.7860;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !GATE_N & RESET_B";
      value : 374.0488;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & GATE_N & !RESET_B";
      value : 329.9811;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & GATE_N & RESET_B & !Q";
      value : 350.2439;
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
      value : 414.4304;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE_N & !RESET_B";
      value : 396.6124;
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
      capacitance : 0.00276825;
      rise_capacitance : 0.00277143;
      fall_capacitance : 0.00276507;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE_N) {
      direction : input;
      capacitance : 0.00318598;
      rise_capacitance : 0.00317779;
      fall_capacitance : 0.00319416;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00261062;
      rise_capacitance : 0.0026117;
      fall_capacitance : 0.00260955;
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
  cell (sg13g2_sdfbbp_1) {
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0104Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0058Z-e410e90, each pin edging alone from the held state !CLK & !D & RESET_B & !SCD & !SCE & SET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. The preset's first edge sets the stored bit, so its second edge starts with the bit at 1. */
    area : 63.504;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 724.5486;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(SCE & SCD) | (!SCE & D)";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : "H";
      clear_preset_var2 : "L";
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !SCD & !SCE & !SET_B";
      value : 584.9397;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !SCD & !SCE & SET_B";
      value : 671.0573;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !SCD & SCE & !SET_B";
      value : 598.2883;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !SCD & SCE & SET_B";
      value : 684.4059;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & !SCE & !SET_B";
      value : 591.5764;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & !SCE & SET_B";
      value : 677.6940;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & SCE & !SET_B";
      value : 648.1822;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & SCE & SET_B";
      value : 749.8976;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & !SCE & !SET_B";
      value : 633.2029;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 758.1957;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 783.2494;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & SCE & !SET_B";
      value : 646.5516;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & SCE & SET_B & !Q";
      value : 771.5443;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & SCE & SET_B & Q";
      value : 796.5980;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & !SCE & !SET_B";
      value : 639.8397;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 764.8324;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 789.8861;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & SCE & !SET_B";
      value : 687.2329;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 765.0480;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & SCE & SET_B & Q";
      value : 748.5602;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & !SCE & !SET_B";
      value : 656.7077;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & !SCE & SET_B";
      value : 758.4232;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & SCE & !SET_B";
      value : 592.7439;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & SCE & SET_B";
      value : 678.8615;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & !SCE & !SET_B";
      value : 631.2177;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & !SCE & SET_B";
      value : 732.9332;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & SCE & !SET_B";
      value : 639.7198;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & SCE & SET_B";
      value : 741.4353;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & !SCE & !SET_B";
      value : 695.7584;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 773.5735;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 757.0857;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & SCE & !SET_B";
      value : 641.0072;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & SCE & SET_B & !Q";
      value : 765.9999;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & SCE & SET_B & Q";
      value : 791.0536;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & !SCE & !SET_B";
      value : 670.2684;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 748.0835;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 731.5958;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & SCE & !SET_B";
      value : 678.7705;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 756.5856;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & SCE & SET_B & Q";
      value : 740.0978;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & !SCE & !SET_B";
      value : 672.8421;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & !SCE & SET_B";
      value : 684.5789;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & SCE & !SET_B";
      value : 686.1907;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & SCE & SET_B";
      value : 697.9275;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & !SCE & !SET_B";
      value : 679.4789;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & !SCE & SET_B";
      value : 691.2156;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & SCE & !SET_B";
      value : 679.3833;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & SCE & SET_B";
      value : 777.6090;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & !SCE & !SET_B";
      value : 711.8928;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 771.7173;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 773.2202;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & SCE & !SET_B";
      value : 725.2415;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & SCE & SET_B & !Q";
      value : 785.0659;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & SCE & SET_B & Q";
      value : 786.5688;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & !SCE & !SET_B";
      value : 718.5296;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 778.3540;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 779.8569;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & SCE & !SET_B";
      value : 718.4340;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 864.7474;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & SCE & SET_B & Q";
      value : 779.7613;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & !SCE & !SET_B";
      value : 687.9088;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & !SCE & SET_B";
      value : 786.1345;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & SCE & !SET_B";
      value : 680.6463;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & SCE & SET_B";
      value : 692.3831;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & !SCE & !SET_B";
      value : 662.4189;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & !SCE & SET_B";
      value : 760.6446;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & SCE & !SET_B";
      value : 670.9209;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & SCE & SET_B";
      value : 769.1466;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & !SCE & !SET_B";
      value : 726.9596;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 873.2729;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 788.2869;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & SCE & !SET_B";
      value : 719.6971;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & SCE & SET_B & !Q";
      value : 779.5215;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & SCE & SET_B & Q";
      value : 781.0244;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & !SCE & !SET_B";
      value : 701.4696;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 847.7829;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 762.7969;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & SCE & !SET_B";
      value : 709.9717;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 856.2850;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & SCE & SET_B & Q";
      value : 771.2990;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00371093;
      rise_capacitance : 0.0037066;
      fall_capacitance : 0.00371527;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00213354;
      rise_capacitance : 0.00213279;
      fall_capacitance : 0.00213429;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00212238;
      rise_capacitance : 0.00212045;
      fall_capacitance : 0.00212432;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.00156102;
      rise_capacitance : 0.00158428;
      fall_capacitance : 0.00153777;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.00341982;
      rise_capacitance : 0.0033784;
      fall_capacitance : 0.00346125;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.00574826;
      rise_capacitance : 0.00555291;
      fall_capacitance : 0.0059436;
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
  cell (sg13g2_slgcp_1) {
    /* leakage_power values: Culm surrogate at mos_tt, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0104Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0058Z-e410e90, each pin edging alone from the held state CLK & !GATE & !SCE & !GCLK and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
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
      value : 379.2017;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !GATE & SCE";
      value : 340.2763;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & GATE & !SCE";
      value : 362.9910;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & GATE & SCE";
      value : 332.2896;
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
      capacitance : 0.00539391;
      rise_capacitance : 0.00541146;
      fall_capacitance : 0.00537636;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.00277488;
      rise_capacitance : 0.00276341;
      fall_capacitance : 0.00278635;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.00266746;
      rise_capacitance : 0.00263655;
      fall_capacitance : 0.00269837;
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
