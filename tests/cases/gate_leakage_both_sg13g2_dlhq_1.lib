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
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_leakage_power : 340.0;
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
      value : 312.5;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!D&!GATE&Q";
      value : 287.5;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!D&GATE&!Q";
      value : 360.0;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "D&!GATE&!Q";
      value : 405.0;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "D&!GATE&Q";
      value : 330.0;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "D&GATE&Q";
      value : 345.0;
    }
    leakage_current () {
      when : "!D&!GATE&!Q";
      pg_current (VDD) {
        value : 0.00026;
      }
      pg_current (VSS) {
        value : -0.000232926;
      }
      gate_leakage (D) {
        input_low_value : -1.34367e-05;
      }
      gate_leakage (GATE) {
        input_low_value : -1.36377e-05;
      }
    }
    leakage_current () {
      when : "!D&!GATE&Q";
      pg_current (VDD) {
        value : 0.00024;
      }
      pg_current (VSS) {
        value : -0.000212925;
      }
      gate_leakage (D) {
        input_low_value : -1.34369e-05;
      }
      gate_leakage (GATE) {
        input_low_value : -1.36379e-05;
      }
    }
    leakage_current () {
      when : "!D&GATE&!Q";
      pg_current (VDD) {
        value : 0.00029;
      }
      pg_current (VSS) {
        value : -0.000297511;
      }
      gate_leakage (D) {
        input_low_value : -1.34371e-05;
      }
      gate_leakage (GATE) {
        input_high_value : 2.0948e-05;
        input_low_value : -1.36381e-05;
      }
    }
    leakage_current () {
      when : "D&!GATE&!Q";
      pg_current (VDD) {
        value : 0.00033;
      }
      pg_current (VSS) {
        value : -0.000330716;
      }
      gate_leakage (D) {
        input_high_value : 1.43542e-05;
      }
      gate_leakage (GATE) {
        input_low_value : -1.36384e-05;
      }
    }
    leakage_current () {
      when : "D&!GATE&Q";
      pg_current (VDD) {
        value : 0.00027;
      }
      pg_current (VSS) {
        value : -0.000270716;
      }
      gate_leakage (D) {
        input_high_value : 1.43544e-05;
      }
      gate_leakage (GATE) {
        input_low_value : -1.36386e-05;
      }
    }
    leakage_current () {
      when : "D&GATE&Q";
      pg_current (VDD) {
        value : 0.00028;
      }
      pg_current (VSS) {
        value : -0.000315303;
      }
      gate_leakage (D) {
        input_high_value : 1.43546e-05;
      }
      gate_leakage (GATE) {
        input_high_value : 2.09486e-05;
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
      capacitance : 0.0025;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0026;
      rise_capacitance_range (0.00235, 0.00245);
      fall_capacitance_range (0.00255, 0.00265);
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0031;
      rise_capacitance : 0.00305;
      fall_capacitance : 0.00315;
      rise_capacitance_range (0.003, 0.0031);
      fall_capacitance_range (0.003125, 0.003175);
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
