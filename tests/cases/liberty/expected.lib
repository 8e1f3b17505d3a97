/* written by lib::write_liberty from small_library() of tests/unit/test_lib.cpp, as the expected text of its unit test */
library (haloop_asap7_test) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.5);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_voltage : 0.5;
  nom_temperature : 25;
  operating_conditions (PVT_0P50V_25C) {
    process : 1;
    voltage : 0.5;
    temperature : 25;
  }
  default_operating_conditions : PVT_0P50V_25C;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 10;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
  cell (INVx1_TEST) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!A";
      value : 0.5;
    }
    leakage_power () {
      when : "A";
      value : 0.25;
    }
    cell_leakage_power : 0.375;
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ( \
            "10, 11", \
            "12, 14.5" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ( \
            "5, 6", \
            "7, 8" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ( \
            "9, 10", \
            "11, 13" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ( \
            "4, 5", \
            "6, 7" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.375;
      rise_capacitance : 0.5;
      fall_capacitance : 0.25;
      max_transition : 10;
    }
  }
}
