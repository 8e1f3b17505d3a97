library (small_RVT_TT) {
  comment : "";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("1, 2");
  }
  /* load axis first */
  lu_table_template (load_first_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("5, 10, 20");
  }
  cell (INVx1_ASAP7_75t_R) {
area : 0.04374
    pin (Y) {
      direction : output;
      function : "(!\
A)";
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x2) {
          values ( \
            "10, 11", \
            "12, 14", \
            "15, 19" \
          );
        }
        cell_fall (delay_template_3x2) {
          index_1 ("4, 8, 16");
          index_2 ("0.5, 1.5");
          values ("9, 10", "11, 13", "14, 18");
        }
        rise_transition (load_first_2x3) {
          values ("6, 7, 9", "8, 10, 13");
        }
        fall_transition (delay_template_3x2) {
          values ("5, 6", "7, 8", "9, 10");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      function : "(!(A * B))";
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (scalar) {
          values ("12.5");
        }
      }
    }
    pin (A, B) {
      direction : input;
      capacitance : 0.6;
    }
  }
}
