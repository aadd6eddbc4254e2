/* Test input, cut from the tt Liberty of a vireo.characterise run. It stops inside
   pin A_N, so no Liberty reader accepts it. It came in with commit 3564fea, and its figures
   match no lib/tt/vireo_mcml.lib that was ever committed. The writer's heading follows.
   Library vireo_mcml at corner tt: mos_tt, 1.20 V, 27 C.
   Netlists: build/extracted/vireo_mcml_buf_1.spice. Areas: build/lef/vireo_mcml_buf_1.lef.
   VBN and VBP come from the stand-in vireo_bias_standin (benches/bias_standin.spice)
   on a supply of its own until vireo_mcml_rbias exists, so supply current, leakage
   and energy leave the bias out.
   Inputs are driven between VDD - 0.30 V and VDD. Delays are taken at 1.050 V
   (VDD - 0.15 V) and slews between 0.960 V and 1.140 V
   (VDD - 0.24 V and VDD - 0.06 V), the mid-swing and the 20 and 80 % points of the
   least guaranteed swing of 0.30 V; the percentages below are of VDD.
   Both outputs switch on every edge, so each edge's internal energy is booked once, on the
   first output. It is the supply energy beyond leakage and C VDD^2 of the rising output's
   load, the switching energy that STA adds back, and so it is negative for this swing. */
library (vireo_mcml) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 27;
  operating_conditions (tt_1p20v_27c) {
    process : 1;
    voltage : 1.2;
    temperature : 27;
  }
  default_operating_conditions : tt_1p20v_27c;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 87.5;
  input_threshold_pct_fall : 87.5;
  output_threshold_pct_rise : 87.5;
  output_threshold_pct_fall : 87.5;
  slew_lower_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 95;
  slew_upper_threshold_pct_fall : 95;
  slew_derate_from_library : 1;
  lu_table_template (vireo_mcml_buf_1_timing) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 30, 70, 150, 300");
    index_2 ("1, 2, 3, 5, 8");
  }
  power_lut_template (vireo_mcml_buf_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 30, 70, 150, 300");
    index_2 ("1, 2, 3, 5, 8");
  }
  cell (vireo_mcml_buf_1) {
    area : 18.144;
    cell_leakage_power : 22374;
    leakage_power () {
      when : "!A & A_N";
      value : 22374;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 22374;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.0673;
      rise_capacitance : 1.0673;
      fall_capacitance : 1.0673;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.0673;
      rise_capacitance : 1.0673;
      fall_capacitance : 1.0