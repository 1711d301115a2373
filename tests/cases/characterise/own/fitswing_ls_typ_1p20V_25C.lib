library (fitswing_ls_typ_1p20V_25C) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 45;
  slew_upper_threshold_pct_rise : 55;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 45;
  slew_upper_threshold_pct_fall : 55;
  slew_derate_from_library : 0.166667;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (fitswing_ddcd_4) {
    pin (A) { direction : input; capacitance : 0.24; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1, 1");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1, 1");
          values ("0.04, 0.03, 0.02", "0.05, 0.04, 0.03", "0.06, 0.05, 0.04");
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1, 1");
          values ("0.045, 0.03, 0.02", "0.05, 0.04, 0.03", "0.06, 0.05, 0.04");
        }
      }
    }
  }
  cell (fitswing_rxen_1) {
    pin (A) { direction : input; capacitance : 0.006; }
    pin (EN) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "!(A&EN)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.2, 6, 40");
          index_2 ("0.001, 0.02, 0.15");
          values ("0.1, 0.2, 0.3", "0.4, 0.82, 0.6", "0.7, 0.8, 0.9");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.02, 0.15");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
      internal_power () {
        related_pin : "EN";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.02, 0.15");
          values ("0.002, 0.001, 0.0", "0.003, 0.002, 0.001", "0.004, 0.003, 0.002");
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.02, 0.15");
          values ("0.002, 0.001, 0.0", "0.003, 0.002, 0.001", "0.004, 0.003, 0.002");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (scalar) { values ("0.1"); }
      }
    }
  }
}
