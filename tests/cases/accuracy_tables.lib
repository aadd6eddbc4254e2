library (vireo_mcml) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (vireo_mcml_buf_1) {
    pin (A) {
      direction : input;
      capacitance : 1.2;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (vireo_mcml_buf_1_timing) {
          index_1 ("10, 700");
          index_2 ("1, 9");
          values ( \
            "20, 100", \
            "200, 300" \
          );
        }
        cell_fall (vireo_mcml_buf_1_timing) {
          index_1 ("10, 700");
          index_2 ("1, 9");
          values ( \
            "30, 120", \
            "250, 400" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (vireo_mcml_buf_1_energy) {
          index_1 ("10, 700");
          index_2 ("1, 9");
          values ( \
            "-1.5, -13", \
            "-1.6, -13.1" \
          );
        }
      }
    }
  }
}
