/* Hand-written header with one garbled driver waveform */
library (curved_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 0.6;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 15;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 95;
  operating_conditions (curved_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : curved_typ_1p20V_25C;
  lu_table_template (waveform_3x5) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("10, 40, 160");
    index_2 ("0, 0.2, 0.5, 0.9, 1");
  }
  normalized_driver_waveform (waveform_3x5) {
    driver_waveform_name : "few";
    index_1 ("10, 40, 160");
    index_2 ("0, 0.5, 1");
    values ("0, 2, 10", "0, 8, 40");
  }
}
