/* Hand-written header with made-up driver waveforms, curved ones of rows that are one shape scaled */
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
  /* bent:rise takes its indices from its template; the rows of bent:fall start after 0 */
  normalized_driver_waveform (waveform_3x5) {
    driver_waveform_name : "bent:rise";
    values ("0, 1, 2, 4, 6", "0, 4, 8, 16, 24", "0, 16, 32, 64, 96");
  }
  normalized_driver_waveform (waveform_3x5) {
    driver_waveform_name : "bent:fall";
    index_1 ("10, 40, 160");
    index_2 ("0, 0.1, 0.6, 1");
    values ("2, 5, 7, 10", "8, 20, 28, 40", "32, 80, 112, 160");
  }
  normalized_driver_waveform (waveform_3x5) {
    index_1 ("10, 40, 160");
    index_2 ("0, 0.3, 1");
    values ("0, 3, 5", "0, 12, 20", "0, 48, 80");
  }
  normalized_driver_waveform (waveform_3x5) {
    driver_waveform_name : "line";
    index_1 ("10, 40");
    index_2 ("0, 0.5, 1");
    values ("0, 6.25, 12.5", "0, 25, 50");
  }
  normalized_driver_waveform (waveform_3x5) {
    driver_waveform_name : "near_line";
    index_1 ("10, 40");
    index_2 ("0, 0.5, 1");
    values ("0, 5.000005, 10", "0, 20.00002, 40");
  }
  normalized_driver_waveform (waveform_3x5) {
    driver_waveform_name : "bent_line";
    index_1 ("10, 40");
    index_2 ("0, 0.5, 1");
    values ("0, 5.00002, 10", "0, 20.00008, 40");
  }
  normalized_driver_waveform (waveform_3x5) {
    driver_waveform_name : "close_rows";
    index_1 ("10, 40");
    index_2 ("0, 0.2, 1");
    values ("0, 1, 10", "0, 4.00002, 40");
  }
  normalized_driver_waveform (waveform_3x5) {
    driver_waveform_name : "far_rows";
    index_1 ("10, 40");
    index_2 ("0, 0.2, 1");
    values ("0, 1, 10", "0, 4.00008, 40");
  }
  normalized_driver_waveform (waveform_3x5) {
    driver_waveform_name : "uneven";
    index_1 ("10, 40");
    index_2 ("0, 0.5, 1");
    values ("0, 2, 10", "0, 10, 40");
  }
  cell (curved_dff) {
    area : 1;
    pin (CLK) {
      clock : true;
      direction : input;
      driver_waveform_rise : "bent:rise";
      driver_waveform_fall : "bent:fall";
    }
    pin (D) {
      direction : input;
      driver_waveform_rise : "bent:rise";
      driver_waveform_fall : "bent:fall";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (cell_named_dff) {
    area : 1;
    driver_waveform_rise : "bent:rise";
    driver_waveform_fall : "bent:fall";
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
      driver_waveform_rise : "bent:rise";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (line_dff) {
    area : 1;
    driver_waveform : "line";
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (plain_dff) {
    area : 1;
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (mixed_dff) {
    area : 1;
    driver_waveform_rise : "bent:rise";
    driver_waveform_fall : "bent:fall";
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
      driver_waveform : "line";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (absent_dff) {
    area : 1;
    driver_waveform : "absent";
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (near_line_dff) {
    area : 1;
    driver_waveform : "near_line";
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (bent_line_dff) {
    area : 1;
    driver_waveform : "bent_line";
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (close_rows_dff) {
    area : 1;
    driver_waveform : "close_rows";
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (far_rows_dff) {
    area : 1;
    driver_waveform : "far_rows";
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (uneven_dff) {
    area : 1;
    driver_waveform : "uneven";
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
