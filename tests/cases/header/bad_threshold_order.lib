/* Hand-written header in the unquoted style. A cell (dummy) { } in a comment is not a cell. */
library (sg13g2_stdcell_typ_1p20V_25C) {
  comment : "braces { in strings } are not counted";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 80;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1, 1");
  }
  cell (sg13g2_dfrbp_1) {
    area : 10;
    cell_footprint : "dfrbp";
    leakage_power () {
      value : 1;
      when : "!CLK*!D";
    }
    leakage_power () {
      value : 2;
      when : "CLK&D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (scalar) {
          values ("1");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
