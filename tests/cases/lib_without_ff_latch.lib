/* Test case of tests/test_dfflibmap.py, made from the library inputleaksheet writes
   (build/lib/inputleaksheet_tt_1p20V_25C.lib): its header and each cell's area, pg_pin and pin
   groups, with the sequential groups (ff, latch) and the leakage groups left out. */
library (inputleaksheet_tt_1p20V_25C) {
  comment : "Written by inputleaksheet from its own ngspice runs (build/results); see build/reports/";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_operating_conditions : tt_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00373782;
      rise_capacitance : 0.00373175;
      fall_capacitance : 0.00374389;
      rise_capacitance_range (0.00373142, 0.00373188);
      fall_capacitance_range (0.0037438, 0.00374407);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00147874;
      rise_capacitance : 0.00146656;
      fall_capacitance : 0.00149092;
      rise_capacitance_range (0.000962226, 0.00171932);
      fall_capacitance_range (0.00103114, 0.00172244);
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004079;
      rise_capacitance : 0.00414006;
      fall_capacitance : 0.00401794;
      rise_capacitance_range (0.00391291, 0.00445011);
      fall_capacitance_range (0.00378562, 0.00433027);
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
    area : 54.432;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00373787;
      rise_capacitance : 0.00373179;
      fall_capacitance : 0.00374394;
      rise_capacitance_range (0.00373143, 0.00373193);
      fall_capacitance_range (0.00374385, 0.00374414);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00147874;
      rise_capacitance : 0.00146656;
      fall_capacitance : 0.00149092;
      rise_capacitance_range (0.000962226, 0.00171932);
      fall_capacitance_range (0.00103114, 0.00172244);
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00407899;
      rise_capacitance : 0.00414004;
      fall_capacitance : 0.00401793;
      rise_capacitance_range (0.0039129, 0.0044501);
      fall_capacitance_range (0.00378561, 0.00433026);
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
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00373772;
      rise_capacitance : 0.00373166;
      fall_capacitance : 0.00374377;
      rise_capacitance_range (0.00373137, 0.00373178);
      fall_capacitance_range (0.0037437, 0.00374391);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00147874;
      rise_capacitance : 0.00146656;
      fall_capacitance : 0.00149092;
      rise_capacitance_range (0.000962226, 0.00171932);
      fall_capacitance_range (0.00103114, 0.00172244);
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00407903;
      rise_capacitance : 0.0041401;
      fall_capacitance : 0.00401797;
      rise_capacitance_range (0.00391295, 0.00445015);
      fall_capacitance_range (0.00378564, 0.00433028);
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00278634;
      rise_capacitance : 0.00278113;
      fall_capacitance : 0.00279156;
      rise_capacitance_range (0.00278111, 0.00278114);
      fall_capacitance_range (0.00279154, 0.00279158);
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00321163;
      rise_capacitance : 0.00320295;
      fall_capacitance : 0.00322032;
      rise_capacitance_range (0.00320194, 0.00320395);
      fall_capacitance_range (0.00322003, 0.00322061);
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_dllrq_1) {
    area : 29.0304;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00278532;
      rise_capacitance : 0.00277954;
      fall_capacitance : 0.0027911;
      rise_capacitance_range (0.00277889, 0.00277977);
      fall_capacitance_range (0.00279081, 0.00279121);
    }
    pin (GATE_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00321088;
      rise_capacitance : 0.00320235;
      fall_capacitance : 0.00321941;
      rise_capacitance_range (0.00320076, 0.0032039);
      fall_capacitance_range (0.00321925, 0.00321961);
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00264572;
      rise_capacitance : 0.00268628;
      fall_capacitance : 0.00260517;
      rise_capacitance_range (0.00268628, 0.00268629);
      fall_capacitance_range (0.00260508, 0.00260521);
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00373721;
      rise_capacitance : 0.00373125;
      fall_capacitance : 0.00374318;
      rise_capacitance_range (0.0037302, 0.00373207);
      fall_capacitance_range (0.00374283, 0.00374373);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016897;
      rise_capacitance : 0.00168459;
      fall_capacitance : 0.00169482;
      rise_capacitance_range (0.00121971, 0.00213518);
      fall_capacitance_range (0.00120474, 0.00213987);
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00212813;
      rise_capacitance : 0.00212385;
      fall_capacitance : 0.00213242;
      rise_capacitance_range (0.00212313, 0.00212455);
      fall_capacitance_range (0.00213233, 0.00213249);
    }
    pin (SCD) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0017612;
      rise_capacitance : 0.00177963;
      fall_capacitance : 0.00174278;
      rise_capacitance_range (0.00156276, 0.00199436);
      fall_capacitance_range (0.00152203, 0.00196279);
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00360517;
      rise_capacitance : 0.00358308;
      fall_capacitance : 0.00362727;
      rise_capacitance_range (0.00308386, 0.00416532);
      fall_capacitance_range (0.00317738, 0.0041652);
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00491811;
      rise_capacitance : 0.00497791;
      fall_capacitance : 0.0048583;
      rise_capacitance_range (0.00483038, 0.00542033);
      fall_capacitance_range (0.00470547, 0.00531673);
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
