/* Generated file, not to be edited: written by `culm merge --corner sf_1p20V_25C --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_slgcp_1 sg13g2_sdfbbp_1` (culm.liberty.merge)
   from 6 per-cell file(s); 6 cell(s) written. */
library (culm_sf_1p20V_25C) {
  /* Culm state-dependent leakage models at sf_1p20V_25C. Each cell's comment names the source of its values. The kit ships no library at this corner, so the units, nom_* values and cell_leakage_power rule are those of sg13g2_stdcell_typ_1p20V_25C.lib. */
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
  operating_conditions (sf_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sf_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (sg13g2_dfrbp_1) {
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261223T0730Z-8f018cc; written in run 20261223T0757Z-8f018cc.
       Pin capacitances are charge over swing from culm capacitance run 20261223T0749Z-8f018cc, each pin edging alone from the held state !CLK & !D & RESET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 999.5549;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B";
      value : 852.7258;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 836.5760;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & Q";
      value : 1248.1365;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B";
      value : 841.8683;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !Q";
      value : 1116.7070;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 1199.6528;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B";
      value : 808.5873;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !Q";
      value : 793.5103;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & Q";
      value : 1193.0154;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B";
      value : 797.7298;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !Q";
      value : 1038.2316;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & Q";
      value : 1267.9185;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00372287;
      rise_capacitance : 0.00371969;
      fall_capacitance : 0.00372604;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00171126;
      rise_capacitance : 0.00171559;
      fall_capacitance : 0.00170693;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00378574;
      rise_capacitance : 0.0037835;
      fall_capacitance : 0.00378798;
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
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261223T0730Z-8f018cc; written in run 20261223T0757Z-8f018cc.
       Pin capacitances are charge over swing from culm capacitance run 20261223T0749Z-8f018cc, each pin edging alone from the held state !CLK & !D & RESET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
    area : 54.432;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 1221.4366;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B";
      value : 1078.3308;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 1062.1810;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & Q";
      value : 1462.5714;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B";
      value : 1067.4733;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !Q";
      value : 1342.3120;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 1414.0877;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B";
      value : 1034.1924;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !Q";
      value : 1019.1153;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & Q";
      value : 1407.4503;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B";
      value : 1023.3348;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !Q";
      value : 1263.8366;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & Q";
      value : 1482.3534;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00372292;
      rise_capacitance : 0.00371987;
      fall_capacitance : 0.00372596;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00171126;
      rise_capacitance : 0.00171559;
      fall_capacitance : 0.00170693;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00378573;
      rise_capacitance : 0.00378349;
      fall_capacitance : 0.00378798;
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
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261223T0730Z-8f018cc; written in run 20261223T0757Z-8f018cc.
       Pin capacitances are charge over swing from culm capacitance run 20261223T0749Z-8f018cc, each pin edging alone from the held state !D & !GATE & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
    area : 30.8448;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 641.8639;
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
    leakage_power () {
      when : "!D & !GATE & !Q";
      value : 588.2009;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !GATE & Q";
      value : 492.0823;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & GATE";
      value : 639.3079;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !GATE & !Q";
      value : 847.7254;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !GATE & Q";
      value : 630.3687;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE";
      value : 653.4981;
      related_pg_pin : VDD;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00276775;
      rise_capacitance : 0.00275573;
      fall_capacitance : 0.00277976;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.00317472;
      rise_capacitance : 0.00315534;
      fall_capacitance : 0.0031941;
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
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261223T0730Z-8f018cc; written in run 20261223T0757Z-8f018cc.
       Pin capacitances are charge over swing from culm capacitance run 20261223T0749Z-8f018cc, each pin edging alone from the held state !D & GATE_N & RESET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
    area : 29.0304;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 713.3623;
    latch (IQ,IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }
    leakage_power () {
      when : "!D & !GATE_N & !RESET_B";
      value : 661.0285;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !GATE_N & RESET_B";
      value : 642.8429;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & GATE_N & !RESET_B";
      value : 611.9899;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & GATE_N & RESET_B & !Q";
      value : 593.8042;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & GATE_N & RESET_B & Q";
      value : 649.2347;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !GATE_N & !RESET_B";
      value : 642.7080;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !GATE_N & RESET_B";
      value : 812.8300;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE_N & !RESET_B";
      value : 873.5827;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE_N & RESET_B & !Q";
      value : 855.3970;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE_N & RESET_B & Q";
      value : 790.2053;
      related_pg_pin : VDD;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00277699;
      rise_capacitance : 0.00277405;
      fall_capacitance : 0.00277993;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE_N) {
      direction : input;
      capacitance : 0.00318454;
      rise_capacitance : 0.00317229;
      fall_capacitance : 0.00319679;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00261405;
      rise_capacitance : 0.00261325;
      fall_capacitance : 0.00261486;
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
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261223T0730Z-8f018cc; written in run 20261223T0757Z-8f018cc.
       Pin capacitances are charge over swing from culm capacitance run 20261223T0749Z-8f018cc, each pin edging alone from the held state !CLK & !D & RESET_B & !SCD & !SCE & SET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. The preset's first edge sets the stored bit, so its second edge starts with the bit at 1. */
    area : 63.504;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 1380.5092;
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
      value : 987.9096;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !SCD & !SCE & SET_B";
      value : 1144.7710;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !SCD & SCE & !SET_B";
      value : 1082.0349;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !SCD & SCE & SET_B";
      value : 1238.8962;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & !SCE & !SET_B";
      value : 974.7240;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & !SCE & SET_B";
      value : 1131.5853;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & SCE & !SET_B";
      value : 1262.1758;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & SCE & SET_B";
      value : 1524.4541;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & !SCE & !SET_B";
      value : 1146.9362;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 1507.0720;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 1531.4840;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & SCE & !SET_B";
      value : 1241.0615;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & SCE & SET_B & !Q";
      value : 1601.1973;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & SCE & SET_B & Q";
      value : 1625.6093;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & !SCE & !SET_B";
      value : 1133.7506;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 1493.8864;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 1518.2984;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & SCE & !SET_B";
      value : 1418.8577;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 1471.2454;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & SCE & SET_B & Q";
      value : 1390.0967;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & !SCE & !SET_B";
      value : 1239.4749;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & !SCE & SET_B";
      value : 1501.7532;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & SCE & !SET_B";
      value : 1062.9533;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & SCE & SET_B";
      value : 1219.8147;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & !SCE & !SET_B";
      value : 1140.5983;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & !SCE & SET_B";
      value : 1402.8767;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & SCE & !SET_B";
      value : 1201.9594;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & SCE & SET_B";
      value : 1464.2377;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & !SCE & !SET_B";
      value : 1396.1567;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 1448.5444;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 1367.3958;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & SCE & !SET_B";
      value : 1221.9799;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & SCE & SET_B & !Q";
      value : 1582.1157;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & SCE & SET_B & Q";
      value : 1606.5277;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & !SCE & !SET_B";
      value : 1297.2802;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 1349.6679;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 1268.5192;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & SCE & !SET_B";
      value : 1358.6412;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 1411.0289;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & SCE & SET_B & Q";
      value : 1329.8803;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & !SCE & !SET_B";
      value : 1225.4172;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & !SCE & SET_B";
      value : 1154.5032;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & SCE & !SET_B";
      value : 1319.5424;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & SCE & SET_B";
      value : 1248.6285;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & !SCE & !SET_B";
      value : 1212.2315;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & !SCE & SET_B";
      value : 1141.3176;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & SCE & !SET_B";
      value : 1347.9770;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & SCE & SET_B";
      value : 1511.7316;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & !SCE & !SET_B";
      value : 1382.0991;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 1516.8043;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 1353.3381;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & SCE & !SET_B";
      value : 1476.2243;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & SCE & SET_B & !Q";
      value : 1610.9295;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & SCE & SET_B & Q";
      value : 1447.4634;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & !SCE & !SET_B";
      value : 1368.9134;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 1503.6186;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 1340.1525;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & SCE & !SET_B";
      value : 1504.6589;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 1874.0326;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & SCE & SET_B & Q";
      value : 1475.8979;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & !SCE & !SET_B";
      value : 1325.2760;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & !SCE & SET_B";
      value : 1489.0307;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & SCE & !SET_B";
      value : 1300.4609;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & SCE & SET_B";
      value : 1229.5470;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & !SCE & !SET_B";
      value : 1226.3995;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & !SCE & SET_B";
      value : 1390.1541;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & SCE & !SET_B";
      value : 1287.7605;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & SCE & SET_B";
      value : 1451.5152;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & !SCE & !SET_B";
      value : 1481.9579;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 1851.3317;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 1453.1970;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & SCE & !SET_B";
      value : 1457.1428;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & SCE & SET_B & !Q";
      value : 1591.8480;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & SCE & SET_B & Q";
      value : 1428.3819;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & !SCE & !SET_B";
      value : 1383.0814;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 1752.4552;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 1354.3204;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & SCE & !SET_B";
      value : 1444.4424;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 1813.8162;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & SCE & SET_B & Q";
      value : 1415.6815;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00372247;
      rise_capacitance : 0.00372224;
      fall_capacitance : 0.00372269;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00214002;
      rise_capacitance : 0.002139;
      fall_capacitance : 0.00214104;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00212907;
      rise_capacitance : 0.00212924;
      fall_capacitance : 0.0021289;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.00157131;
      rise_capacitance : 0.00159404;
      fall_capacitance : 0.00154859;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.00344703;
      rise_capacitance : 0.00339912;
      fall_capacitance : 0.00349495;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.005757;
      rise_capacitance : 0.00556397;
      fall_capacitance : 0.00595003;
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
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261223T0730Z-8f018cc; written in run 20261223T0757Z-8f018cc.
       Pin capacitances are charge over swing from culm capacitance run 20261223T0749Z-8f018cc, each pin edging alone from the held state CLK & !GATE & !SCE & !GCLK and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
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
    cell_leakage_power : 763.3311;
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "GATE | SCE";
    }
    leakage_power () {
      when : "!CLK & !GATE & !SCE";
      value : 723.1872;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !GATE & SCE";
      value : 615.4530;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & GATE & !SCE";
      value : 666.0371;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & GATE & SCE";
      value : 543.1810;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !GATE & !SCE & !GCLK";
      value : 694.4760;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !GATE & !SCE & GCLK";
      value : 867.6642;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !GATE & SCE & !GCLK";
      value : 905.9166;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !GATE & SCE & GCLK";
      value : 791.8669;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & GATE & !SCE & !GCLK";
      value : 956.5006;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & GATE & !SCE & GCLK";
      value : 842.4510;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & GATE & SCE & !GCLK";
      value : 833.6446;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & GATE & SCE & GCLK";
      value : 719.5949;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0053929;
      rise_capacitance : 0.00540303;
      fall_capacitance : 0.00538276;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.00276932;
      rise_capacitance : 0.00275164;
      fall_capacitance : 0.002787;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.00268448;
      rise_capacitance : 0.00265198;
      fall_capacitance : 0.00271699;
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
