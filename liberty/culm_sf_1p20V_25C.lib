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
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0104Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0059Z-e410e90, each pin edging alone from the held state !CLK & !D & RESET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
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
      value : 852.7256;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 836.5759;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & Q";
      value : 1248.1364;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B";
      value : 841.8682;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !Q";
      value : 1116.7069;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 1199.6528;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B";
      value : 808.5872;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !Q";
      value : 793.5103;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & Q";
      value : 1193.0153;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B";
      value : 797.7297;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !Q";
      value : 1038.2315;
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
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0104Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0059Z-e410e90, each pin edging alone from the held state !CLK & !D & RESET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
    area : 54.432;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 1221.4365;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B";
      value : 1078.3307;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 1062.1810;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & Q";
      value : 1462.5713;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B";
      value : 1067.4732;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !Q";
      value : 1342.3120;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 1414.0876;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B";
      value : 1034.1922;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !Q";
      value : 1019.1153;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & Q";
      value : 1407.4502;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B";
      value : 1023.3347;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !Q";
      value : 1263.8365;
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
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0104Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0059Z-e410e90, each pin edging alone from the held state !D & !GATE & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
    area : 30.8448;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 641.8638;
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
      value : 630.3686;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE";
      value : 653.4980;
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
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0104Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0059Z-e410e90, each pin edging alone from the held state !D & GATE_N & RESET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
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
      value : 661.0284;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !GATE_N & RESET_B";
      value : 642.8428;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & GATE_N & !RESET_B";
      value : 611.9898;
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
      value : 812.8299;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & GATE_N & !RESET_B";
      value : 873.5826;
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
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0104Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0059Z-e410e90, each pin edging alone from the held state !CLK & !D & RESET_B & !SCD & !SCE & SET_B & !Q and back, and capacitance is the mean of rise_capacitance and fall_capacitance. The preset's first edge sets the stored bit, so its second edge starts with the bit at 1. */
    area : 63.504;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 1380.5091;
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
      value : 987.9095;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !SCD & !SCE & SET_B";
      value : 1144.7708;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !SCD & SCE & !SET_B";
      value : 1082.0348;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !SCD & SCE & SET_B";
      value : 1238.8961;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & !SCE & !SET_B";
      value : 974.7239;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & !SCE & SET_B";
      value : 1131.5852;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & SCE & !SET_B";
      value : 1262.1757;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & !RESET_B & SCD & SCE & SET_B";
      value : 1524.4541;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & !SCE & !SET_B";
      value : 1146.9360;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 1507.0719;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 1531.4839;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & SCE & !SET_B";
      value : 1241.0613;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & SCE & SET_B & !Q";
      value : 1601.1971;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !SCD & SCE & SET_B & Q";
      value : 1625.6092;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & !SCE & !SET_B";
      value : 1133.7505;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 1493.8863;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 1518.2983;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & SCE & !SET_B";
      value : 1418.8575;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 1471.2453;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & SCD & SCE & SET_B & Q";
      value : 1390.0966;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & !SCE & !SET_B";
      value : 1239.4748;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & !SCE & SET_B";
      value : 1501.7531;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & SCE & !SET_B";
      value : 1062.9533;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !SCD & SCE & SET_B";
      value : 1219.8146;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & !SCE & !SET_B";
      value : 1140.5982;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & !SCE & SET_B";
      value : 1402.8766;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & SCE & !SET_B";
      value : 1201.9592;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & SCD & SCE & SET_B";
      value : 1464.2376;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & !SCE & !SET_B";
      value : 1396.1565;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 1448.5444;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 1367.3957;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !SCD & SCE & !SET_B";
      value : 1221.9798;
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
      value : 1297.2800;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 1349.6678;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 1268.5191;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & SCE & !SET_B";
      value : 1358.6410;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 1411.0289;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & SCD & SCE & SET_B & Q";
      value : 1329.8802;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & !SCE & !SET_B";
      value : 1225.4171;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & !SCE & SET_B";
      value : 1154.5031;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & SCE & !SET_B";
      value : 1319.5424;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !SCD & SCE & SET_B";
      value : 1248.6284;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & !SCE & !SET_B";
      value : 1212.2315;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & !SCE & SET_B";
      value : 1141.3175;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & SCE & !SET_B";
      value : 1347.9769;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & SCD & SCE & SET_B";
      value : 1511.7315;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & !SCE & !SET_B";
      value : 1382.0989;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 1516.8042;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 1353.3380;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & SCE & !SET_B";
      value : 1476.2241;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & SCE & SET_B & !Q";
      value : 1610.9294;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !SCD & SCE & SET_B & Q";
      value : 1447.4633;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & !SCE & !SET_B";
      value : 1368.9133;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 1503.6186;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 1340.1524;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & SCE & !SET_B";
      value : 1504.6587;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 1874.0326;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & SCD & SCE & SET_B & Q";
      value : 1475.8978;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & !SCE & !SET_B";
      value : 1325.2760;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & !SCE & SET_B";
      value : 1489.0306;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & SCE & !SET_B";
      value : 1300.4609;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !SCD & SCE & SET_B";
      value : 1229.5469;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & !SCE & !SET_B";
      value : 1226.3994;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & !SCE & SET_B";
      value : 1390.1540;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & SCE & !SET_B";
      value : 1287.7605;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & SCD & SCE & SET_B";
      value : 1451.5150;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & !SCE & !SET_B";
      value : 1481.9578;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & !SCE & SET_B & !Q";
      value : 1851.3317;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & !SCE & SET_B & Q";
      value : 1453.1969;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & SCE & !SET_B";
      value : 1457.1427;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & SCE & SET_B & !Q";
      value : 1591.8480;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !SCD & SCE & SET_B & Q";
      value : 1428.3818;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & !SCE & !SET_B";
      value : 1383.0812;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & !SCE & SET_B & !Q";
      value : 1752.4551;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & !SCE & SET_B & Q";
      value : 1354.3203;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & SCE & !SET_B";
      value : 1444.4422;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & SCE & SET_B & !Q";
      value : 1813.8161;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & SCD & SCE & SET_B & Q";
      value : 1415.6814;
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
    /* leakage_power values: Culm surrogate at mos_sf, 1.2 V, 25 degC, device tables of sweep run 20261224T0051Z-e410e90; written in run 20261224T0104Z-e410e90.
       Pin capacitances are charge over swing from culm capacitance run 20261224T0059Z-e410e90, each pin edging alone from the held state CLK & !GATE & !SCE & !GCLK and back, and capacitance is the mean of rise_capacitance and fall_capacitance. */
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
      value : 666.0370;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & GATE & SCE";
      value : 543.1809;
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
