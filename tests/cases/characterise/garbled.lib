library (small) {
  /* units as the characteriser writes them */
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  nom_voltage : 1.2;
  slew_derate_from_library : 0.166667;
  slew_lower_threshold_pct_fall : 45;
  slew_upper_threshold_pct_fall : 55;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 40;
  lu_table_template (t2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (small_buf) {
    leakage_power () { value : 12.5; when : "!A"; }
    leakage_power () { value : 30; when : "A"; }
    pin (A) { direction : input; capacitance 0.002; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (t2x3) {
          values ("0.11, 0.12, 0.13",\
                  "0.21, 0.22, 0.23");
        }
        cell_fall (t2x3) {
          index_1 ("0.2, 2");
          index_2 ("0.002, 0.02, 0.2");
          values ("1.1, 1.2, 1.3", \
"2.1, 2.2, 2.3");
        }
      }
    };
  }
}
