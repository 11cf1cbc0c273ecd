/* A shipped-style Liberty header cut and garbled before its first cell. */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA"
  leakage_power_unit : : "1pW";
  time_unit : "1ns";
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
  }
}
