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
    cell_leakage_power : 527.663;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 454.294;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 481.889;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 610.584;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 453.32;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 592.904;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 586.105;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 453.529;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 486.233;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 594.25;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 452.555;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 561.535;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 604.763;
    }
    leakage_current () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      pg_current (VDD) {
        value : 0.000378578;
      }
      pg_current (VSS) {
        value : -0.00033732;
      }
      gate_leakage (CLK) {
        input_low_value : -1.84564e-05;
      }
      gate_leakage (D) {
        input_low_value : -6.04931e-06;
      }
      gate_leakage (RESET_B) {
        input_low_value : -1.67523e-05;
      }
    }
    leakage_current () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      pg_current (VDD) {
        value : 0.00037396;
      }
      pg_current (VSS) {
        value : -0.000377069;
      }
      gate_leakage (CLK) {
        input_low_value : -1.84564e-05;
      }
      gate_leakage (D) {
        input_low_value : -6.04909e-06;
      }
      gate_leakage (RESET_B) {
        input_high_value : 2.76148e-05;
      }
    }
    leakage_current () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      pg_current (VDD) {
        value : 0.00048086;
      }
      pg_current (VSS) {
        value : -0.000484314;
      }
      gate_leakage (CLK) {
        input_low_value : -1.84564e-05;
      }
      gate_leakage (D) {
        input_low_value : -6.04909e-06;
      }
      gate_leakage (RESET_B) {
        input_high_value : 2.79598e-05;
      }
    }
    leakage_current () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      pg_current (VDD) {
        value : 0.000377765;
      }
      pg_current (VSS) {
        value : -0.000342307;
      }
      gate_leakage (CLK) {
        input_low_value : -1.84564e-05;
      }
      gate_leakage (D) {
        input_high_value : 9.35883e-10;
      }
      gate_leakage (RESET_B) {
        input_low_value : -1.70028e-05;
      }
    }
    leakage_current () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      pg_current (VDD) {
        value : 0.000456232;
      }
      pg_current (VSS) {
        value : -0.00047563;
      }
      gate_leakage (CLK) {
        input_low_value : -1.84564e-05;
      }
      gate_leakage (D) {
        input_high_value : 9.54994e-06;
      }
      gate_leakage (RESET_B) {
        input_high_value : 2.83048e-05;
      }
    }
    leakage_current () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      pg_current (VDD) {
        value : 0.000450221;
      }
      pg_current (VSS) {
        value : -0.000469965;
      }
      gate_leakage (CLK) {
        input_low_value : -1.84564e-05;
      }
      gate_leakage (D) {
        input_high_value : 9.54992e-06;
      }
      gate_leakage (RESET_B) {
        input_high_value : 2.86498e-05;
      }
    }
    leakage_current () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      pg_current (VDD) {
        value : 0.000356746;
      }
      pg_current (VSS) {
        value : -0.000355139;
      }
      gate_leakage (CLK) {
        input_high_value : 2.1195e-05;
      }
      gate_leakage (D) {
        input_low_value : -6.04931e-06;
      }
      gate_leakage (RESET_B) {
        input_low_value : -1.67525e-05;
      }
    }
    leakage_current () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      pg_current (VDD) {
        value : 0.000356384;
      }
      pg_current (VSS) {
        value : -0.000399145;
      }
      gate_leakage (CLK) {
        input_high_value : 2.1195e-05;
      }
      gate_leakage (D) {
        input_low_value : -6.04909e-06;
      }
      gate_leakage (RESET_B) {
        input_high_value : 2.76148e-05;
      }
    }
    leakage_current () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      pg_current (VDD) {
        value : 0.000445708;
      }
      pg_current (VSS) {
        value : -0.000489159;
      }
      gate_leakage (CLK) {
        input_high_value : 2.1195e-05;
      }
      gate_leakage (D) {
        input_low_value : -6.04909e-06;
      }
      gate_leakage (RESET_B) {
        input_high_value : 2.83048e-05;
      }
    }
    leakage_current () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      pg_current (VDD) {
        value : 0.000355933;
      }
      pg_current (VSS) {
        value : -0.000360126;
      }
      gate_leakage (CLK) {
        input_high_value : 2.1195e-05;
      }
      gate_leakage (D) {
        input_high_value : 9.35883e-10;
      }
      gate_leakage (RESET_B) {
        input_low_value : -1.70029e-05;
      }
    }
    leakage_current () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      pg_current (VDD) {
        value : 0.000409241;
      }
      pg_current (VSS) {
        value : -0.000467946;
      }
      gate_leakage (CLK) {
        input_high_value : 2.1195e-05;
      }
      gate_leakage (D) {
        input_high_value : 9.54993e-06;
      }
      gate_leakage (RESET_B) {
        input_high_value : 2.79598e-05;
      }
    }
    leakage_current () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      pg_current (VDD) {
        value : 0.000444574;
      }
      pg_current (VSS) {
        value : -0.000503969;
      }
      gate_leakage (CLK) {
        input_high_value : 2.1195e-05;
      }
      gate_leakage (D) {
        input_high_value : 9.54993e-06;
      }
      gate_leakage (RESET_B) {
        input_high_value : 2.86498e-05;
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00373782;
      rise_capacitance : 0.00373174;
      fall_capacitance : 0.00374389;
      rise_capacitance_range (0.00373139, 0.00373188);
      fall_capacitance_range (0.0037438, 0.00374408);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00147192;
      rise_capacitance : 0.00145292;
      fall_capacitance : 0.00149092;
      rise_capacitance_range (0.000921245, 0.00171932);
      fall_capacitance_range (0.00103114, 0.00172244);
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00402093;
      rise_capacitance : 0.00402391;
      fall_capacitance : 0.00401796;
      rise_capacitance_range (0.00379035, 0.00434421);
      fall_capacitance_range (0.00378612, 0.00433027);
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
    area : 30.8448;
    cell_leakage_power : 346.883;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!D&!GATE&!Q";
      value : 332.489;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!D&!GATE&Q";
      value : 317.374;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!D&GATE&!Q";
      value : 360.532;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "D&!GATE&!Q";
      value : 394.971;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "D&!GATE&Q";
      value : 328.672;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "D&GATE&Q";
      value : 347.264;
    }
    leakage_current () {
      when : "!D&!GATE&!Q";
      pg_current (VDD) {
        value : 0.000277074;
      }
      pg_current (VSS) {
        value : -0.00025;
      }
      gate_leakage (D) {
        input_low_value : -1.34366e-05;
      }
      gate_leakage (GATE) {
        input_low_value : -1.36375e-05;
      }
    }
    leakage_current () {
      when : "!D&!GATE&Q";
      pg_current (VDD) {
        value : 0.000264478;
      }
      pg_current (VSS) {
        value : -0.000237404;
      }
      gate_leakage (D) {
        input_low_value : -1.34366e-05;
      }
      gate_leakage (GATE) {
        input_low_value : -1.36375e-05;
      }
    }
    leakage_current () {
      when : "!D&GATE&!Q";
      pg_current (VDD) {
        value : 0.000279496;
      }
      pg_current (VSS) {
        value : -0.000287006;
      }
      gate_leakage (D) {
        input_low_value : -1.34366e-05;
      }
      gate_leakage (GATE) {
        input_high_value : 2.09472e-05;
      }
    }
    leakage_current () {
      when : "D&!GATE&!Q";
      pg_current (VDD) {
        value : 0.000314789;
      }
      pg_current (VSS) {
        value : -0.000315505;
      }
      gate_leakage (D) {
        input_high_value : 1.43534e-05;
      }
      gate_leakage (GATE) {
        input_low_value : -1.36375e-05;
      }
    }
    leakage_current () {
      when : "D&!GATE&Q";
      pg_current (VDD) {
        value : 0.00025954;
      }
      pg_current (VSS) {
        value : -0.000260256;
      }
      gate_leakage (D) {
        input_high_value : 1.43534e-05;
      }
      gate_leakage (GATE) {
        input_low_value : -1.36375e-05;
      }
    }
    leakage_current () {
      when : "D&GATE&Q";
      pg_current (VDD) {
        value : 0.000254086;
      }
      pg_current (VSS) {
        value : -0.000289386;
      }
      gate_leakage (D) {
        input_high_value : 1.43534e-05;
      }
      gate_leakage (GATE) {
        input_high_value : 2.09472e-05;
      }
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00278585;
      rise_capacitance : 0.00278013;
      fall_capacitance : 0.00279156;
      rise_capacitance_range (0.00277961, 0.00278065);
      fall_capacitance_range (0.00279154, 0.00279158);
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00321162;
      rise_capacitance : 0.00320293;
      fall_capacitance : 0.00322031;
      rise_capacitance_range (0.00320196, 0.0032039);
      fall_capacitance_range (0.00322001, 0.00322062);
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
