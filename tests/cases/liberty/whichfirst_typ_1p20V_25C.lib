/* Hand-made test input: draft typical Liberty of whf_celem2_1 and whf_srdnu_1 with placeholder numbers */
library (whichfirst_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) { process : 1; temperature : 25; voltage : 1.2; }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (whf_celem2_1) {
    area : 20.0;
    cell_leakage_power : 100;
    leakage_power () { value : 100; when : "A&B"; }
    pin (A) { direction : input; capacitance : 0.004; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (Y) {
      direction : output;
      state_function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10772, 0.19732, 0.25972, 0.36292, 0.53572, 0.82372, 1.30372", \
          "0.12332, 0.21292, 0.27532, 0.37852, 0.55132, 0.83932, 1.31932", \
          "0.13880, 0.22840, 0.29080, 0.39400, 0.56680, 0.85480, 1.33480", \
          "0.16988, 0.25948, 0.32188, 0.42508, 0.59788, 0.88588, 1.36588", \
          "0.23216, 0.32176, 0.38416, 0.48736, 0.66016, 0.94816, 1.42816", \
          "0.35660, 0.44620, 0.50860, 0.61180, 0.78460, 1.07260, 1.55260", \
          "0.60548, 0.69508, 0.75748, 0.86068, 1.03348, 1.32148, 1.80148" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02772, 0.11732, 0.17972, 0.28292, 0.45572, 0.74372, 1.22372", \
          "0.04332, 0.13292, 0.19532, 0.29852, 0.47132, 0.75932, 1.23932", \
          "0.05880, 0.14840, 0.21080, 0.31400, 0.48680, 0.77480, 1.25480", \
          "0.08988, 0.17948, 0.24188, 0.34508, 0.51788, 0.80588, 1.28588", \
          "0.15216, 0.24176, 0.30416, 0.40736, 0.58016, 0.86816, 1.34816", \
          "0.27660, 0.36620, 0.42860, 0.53180, 0.70460, 0.99260, 1.47260", \
          "0.52548, 0.61508, 0.67748, 0.78068, 0.95348, 1.24148, 1.72148" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10772, 0.19732, 0.25972, 0.36292, 0.53572, 0.82372, 1.30372", \
          "0.12332, 0.21292, 0.27532, 0.37852, 0.55132, 0.83932, 1.31932", \
          "0.13880, 0.22840, 0.29080, 0.39400, 0.56680, 0.85480, 1.33480", \
          "0.16988, 0.25948, 0.32188, 0.42508, 0.59788, 0.88588, 1.36588", \
          "0.23216, 0.32176, 0.38416, 0.48736, 0.66016, 0.94816, 1.42816", \
          "0.35660, 0.44620, 0.50860, 0.61180, 0.78460, 1.07260, 1.55260", \
          "0.60548, 0.69508, 0.75748, 0.86068, 1.03348, 1.32148, 1.80148" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02772, 0.11732, 0.17972, 0.28292, 0.45572, 0.74372, 1.22372", \
          "0.04332, 0.13292, 0.19532, 0.29852, 0.47132, 0.75932, 1.23932", \
          "0.05880, 0.14840, 0.21080, 0.31400, 0.48680, 0.77480, 1.25480", \
          "0.08988, 0.17948, 0.24188, 0.34508, 0.51788, 0.80588, 1.28588", \
          "0.15216, 0.24176, 0.30416, 0.40736, 0.58016, 0.86816, 1.34816", \
          "0.27660, 0.36620, 0.42860, 0.53180, 0.70460, 0.99260, 1.47260", \
          "0.52548, 0.61508, 0.67748, 0.78068, 0.95348, 1.24148, 1.72148" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10772, 0.19732, 0.25972, 0.36292, 0.53572, 0.82372, 1.30372", \
          "0.12332, 0.21292, 0.27532, 0.37852, 0.55132, 0.83932, 1.31932", \
          "0.13880, 0.22840, 0.29080, 0.39400, 0.56680, 0.85480, 1.33480", \
          "0.16988, 0.25948, 0.32188, 0.42508, 0.59788, 0.88588, 1.36588", \
          "0.23216, 0.32176, 0.38416, 0.48736, 0.66016, 0.94816, 1.42816", \
          "0.35660, 0.44620, 0.50860, 0.61180, 0.78460, 1.07260, 1.55260", \
          "0.60548, 0.69508, 0.75748, 0.86068, 1.03348, 1.32148, 1.80148" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02772, 0.11732, 0.17972, 0.28292, 0.45572, 0.74372, 1.22372", \
          "0.04332, 0.13292, 0.19532, 0.29852, 0.47132, 0.75932, 1.23932", \
          "0.05880, 0.14840, 0.21080, 0.31400, 0.48680, 0.77480, 1.25480", \
          "0.08988, 0.17948, 0.24188, 0.34508, 0.51788, 0.80588, 1.28588", \
          "0.15216, 0.24176, 0.30416, 0.40736, 0.58016, 0.86816, 1.34816", \
          "0.27660, 0.36620, 0.42860, 0.53180, 0.70460, 0.99260, 1.47260", \
          "0.52548, 0.61508, 0.67748, 0.78068, 0.95348, 1.24148, 1.72148" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10772, 0.19732, 0.25972, 0.36292, 0.53572, 0.82372, 1.30372", \
          "0.12332, 0.21292, 0.27532, 0.37852, 0.55132, 0.83932, 1.31932", \
          "0.13880, 0.22840, 0.29080, 0.39400, 0.56680, 0.85480, 1.33480", \
          "0.16988, 0.25948, 0.32188, 0.42508, 0.59788, 0.88588, 1.36588", \
          "0.23216, 0.32176, 0.38416, 0.48736, 0.66016, 0.94816, 1.42816", \
          "0.35660, 0.44620, 0.50860, 0.61180, 0.78460, 1.07260, 1.55260", \
          "0.60548, 0.69508, 0.75748, 0.86068, 1.03348, 1.32148, 1.80148" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02772, 0.11732, 0.17972, 0.28292, 0.45572, 0.74372, 1.22372", \
          "0.04332, 0.13292, 0.19532, 0.29852, 0.47132, 0.75932, 1.23932", \
          "0.05880, 0.14840, 0.21080, 0.31400, 0.48680, 0.77480, 1.25480", \
          "0.08988, 0.17948, 0.24188, 0.34508, 0.51788, 0.80588, 1.28588", \
          "0.15216, 0.24176, 0.30416, 0.40736, 0.58016, 0.86816, 1.34816", \
          "0.27660, 0.36620, 0.42860, 0.53180, 0.70460, 0.99260, 1.47260", \
          "0.52548, 0.61508, 0.67748, 0.78068, 0.95348, 1.24148, 1.72148" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (scalar) { values ("0.001"); }
        fall_power (scalar) { values ("0.001"); }
      }
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, L L : - : L, H L : - : N, L H : - : N";
    }
  }
  cell (whf_srdnu_1) {
    area : 107.05;
    cell_leakage_power : 100;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
    pin (S_N) {
      direction : input; capacitance : 0.01;
      timing () {
        related_pin : "S_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) { values ("0.2"); }
      }
      timing () {
        related_pin : "R_N";
        timing_type : recovery_rising;
        rise_constraint (scalar) { values ("0.2"); }
      }
      timing () {
        related_pin : "R_N";
        timing_type : removal_rising;
        rise_constraint (scalar) { values ("0.2"); }
      }
    }
    pin (R_N) {
      direction : input; capacitance : 0.01;
      timing () {
        related_pin : "R_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) { values ("0.2"); }
      }
    }
    pin (Q) {
      direction : output; function : "IQ"; max_capacitance : 0.3;
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10772, 0.19732, 0.25972, 0.36292, 0.53572, 0.82372, 1.30372", \
          "0.12332, 0.21292, 0.27532, 0.37852, 0.55132, 0.83932, 1.31932", \
          "0.13880, 0.22840, 0.29080, 0.39400, 0.56680, 0.85480, 1.33480", \
          "0.16988, 0.25948, 0.32188, 0.42508, 0.59788, 0.88588, 1.36588", \
          "0.23216, 0.32176, 0.38416, 0.48736, 0.66016, 0.94816, 1.42816", \
          "0.35660, 0.44620, 0.50860, 0.61180, 0.78460, 1.07260, 1.55260", \
          "0.60548, 0.69508, 0.75748, 0.86068, 1.03348, 1.32148, 1.80148" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02772, 0.11732, 0.17972, 0.28292, 0.45572, 0.74372, 1.22372", \
          "0.04332, 0.13292, 0.19532, 0.29852, 0.47132, 0.75932, 1.23932", \
          "0.05880, 0.14840, 0.21080, 0.31400, 0.48680, 0.77480, 1.25480", \
          "0.08988, 0.17948, 0.24188, 0.34508, 0.51788, 0.80588, 1.28588", \
          "0.15216, 0.24176, 0.30416, 0.40736, 0.58016, 0.86816, 1.34816", \
          "0.27660, 0.36620, 0.42860, 0.53180, 0.70460, 0.99260, 1.47260", \
          "0.52548, 0.61508, 0.67748, 0.78068, 0.95348, 1.24148, 1.72148" \
          );
        }
      }
      timing () {
        related_pin : "R_N";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10772, 0.19732, 0.25972, 0.36292, 0.53572, 0.82372, 1.30372", \
          "0.12332, 0.21292, 0.27532, 0.37852, 0.55132, 0.83932, 1.31932", \
          "0.13880, 0.22840, 0.29080, 0.39400, 0.56680, 0.85480, 1.33480", \
          "0.16988, 0.25948, 0.32188, 0.42508, 0.59788, 0.88588, 1.36588", \
          "0.23216, 0.32176, 0.38416, 0.48736, 0.66016, 0.94816, 1.42816", \
          "0.35660, 0.44620, 0.50860, 0.61180, 0.78460, 1.07260, 1.55260", \
          "0.60548, 0.69508, 0.75748, 0.86068, 1.03348, 1.32148, 1.80148" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02772, 0.11732, 0.17972, 0.28292, 0.45572, 0.74372, 1.22372", \
          "0.04332, 0.13292, 0.19532, 0.29852, 0.47132, 0.75932, 1.23932", \
          "0.05880, 0.14840, 0.21080, 0.31400, 0.48680, 0.77480, 1.25480", \
          "0.08988, 0.17948, 0.24188, 0.34508, 0.51788, 0.80588, 1.28588", \
          "0.15216, 0.24176, 0.30416, 0.40736, 0.58016, 0.86816, 1.34816", \
          "0.27660, 0.36620, 0.42860, 0.53180, 0.70460, 0.99260, 1.47260", \
          "0.52548, 0.61508, 0.67748, 0.78068, 0.95348, 1.24148, 1.72148" \
          );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R_N";
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10772, 0.19732, 0.25972, 0.36292, 0.53572, 0.82372, 1.30372", \
          "0.12332, 0.21292, 0.27532, 0.37852, 0.55132, 0.83932, 1.31932", \
          "0.13880, 0.22840, 0.29080, 0.39400, 0.56680, 0.85480, 1.33480", \
          "0.16988, 0.25948, 0.32188, 0.42508, 0.59788, 0.88588, 1.36588", \
          "0.23216, 0.32176, 0.38416, 0.48736, 0.66016, 0.94816, 1.42816", \
          "0.35660, 0.44620, 0.50860, 0.61180, 0.78460, 1.07260, 1.55260", \
          "0.60548, 0.69508, 0.75748, 0.86068, 1.03348, 1.32148, 1.80148" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02772, 0.11732, 0.17972, 0.28292, 0.45572, 0.74372, 1.22372", \
          "0.04332, 0.13292, 0.19532, 0.29852, 0.47132, 0.75932, 1.23932", \
          "0.05880, 0.14840, 0.21080, 0.31400, 0.48680, 0.77480, 1.25480", \
          "0.08988, 0.17948, 0.24188, 0.34508, 0.51788, 0.80588, 1.28588", \
          "0.15216, 0.24176, 0.30416, 0.40736, 0.58016, 0.86816, 1.34816", \
          "0.27660, 0.36620, 0.42860, 0.53180, 0.70460, 0.99260, 1.47260", \
          "0.52548, 0.61508, 0.67748, 0.78068, 0.95348, 1.24148, 1.72148" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output; function : "IQN"; max_capacitance : 0.3;
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10772, 0.19732, 0.25972, 0.36292, 0.53572, 0.82372, 1.30372", \
          "0.12332, 0.21292, 0.27532, 0.37852, 0.55132, 0.83932, 1.31932", \
          "0.13880, 0.22840, 0.29080, 0.39400, 0.56680, 0.85480, 1.33480", \
          "0.16988, 0.25948, 0.32188, 0.42508, 0.59788, 0.88588, 1.36588", \
          "0.23216, 0.32176, 0.38416, 0.48736, 0.66016, 0.94816, 1.42816", \
          "0.35660, 0.44620, 0.50860, 0.61180, 0.78460, 1.07260, 1.55260", \
          "0.60548, 0.69508, 0.75748, 0.86068, 1.03348, 1.32148, 1.80148" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02772, 0.11732, 0.17972, 0.28292, 0.45572, 0.74372, 1.22372", \
          "0.04332, 0.13292, 0.19532, 0.29852, 0.47132, 0.75932, 1.23932", \
          "0.05880, 0.14840, 0.21080, 0.31400, 0.48680, 0.77480, 1.25480", \
          "0.08988, 0.17948, 0.24188, 0.34508, 0.51788, 0.80588, 1.28588", \
          "0.15216, 0.24176, 0.30416, 0.40736, 0.58016, 0.86816, 1.34816", \
          "0.27660, 0.36620, 0.42860, 0.53180, 0.70460, 0.99260, 1.47260", \
          "0.52548, 0.61508, 0.67748, 0.78068, 0.95348, 1.24148, 1.72148" \
          );
        }
      }
      timing () {
        related_pin : "R_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10772, 0.19732, 0.25972, 0.36292, 0.53572, 0.82372, 1.30372", \
          "0.12332, 0.21292, 0.27532, 0.37852, 0.55132, 0.83932, 1.31932", \
          "0.13880, 0.22840, 0.29080, 0.39400, 0.56680, 0.85480, 1.33480", \
          "0.16988, 0.25948, 0.32188, 0.42508, 0.59788, 0.88588, 1.36588", \
          "0.23216, 0.32176, 0.38416, 0.48736, 0.66016, 0.94816, 1.42816", \
          "0.35660, 0.44620, 0.50860, 0.61180, 0.78460, 1.07260, 1.55260", \
          "0.60548, 0.69508, 0.75748, 0.86068, 1.03348, 1.32148, 1.80148" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02772, 0.11732, 0.17972, 0.28292, 0.45572, 0.74372, 1.22372", \
          "0.04332, 0.13292, 0.19532, 0.29852, 0.47132, 0.75932, 1.23932", \
          "0.05880, 0.14840, 0.21080, 0.31400, 0.48680, 0.77480, 1.25480", \
          "0.08988, 0.17948, 0.24188, 0.34508, 0.51788, 0.80588, 1.28588", \
          "0.15216, 0.24176, 0.30416, 0.40736, 0.58016, 0.86816, 1.34816", \
          "0.27660, 0.36620, 0.42860, 0.53180, 0.70460, 0.99260, 1.47260", \
          "0.52548, 0.61508, 0.67748, 0.78068, 0.95348, 1.24148, 1.72148" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      clear : "!R_N";
      preset : "!S_N";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
  }
}
