/* made-up written library of one corner, for the signoff run search */
library (overt_ihp_sg13g2_fast_1p32V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
}
