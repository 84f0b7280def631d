/* Hand-made test input: whf_celem2_1 with time_unit 1ps and 2x2 tables */
library (whichfirst_ps) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6");
    index_2 ("0.001, 0.0234");
  }
  cell (whf_celem2_1) {
    area : 20.0;
    pin (A) { direction : input; capacitance : 0.004; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (Y) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("18.6, 96.6");
          index_2 ("0.001, 0.0234");
          values ("107.72, 197.32", \
                  "123.32, 212.92");
        }
        cell_fall (delay_2x2) {
          index_1 ("18.6, 96.6");
          index_2 ("0.001, 0.0234");
          values ("98.76, 187.36", \
                  "114.36, 202.96");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("109.5, 199.1", \
                  "125.1, 214.7");
        }
      }
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, \
               L L : - : L, \
               H L : - : N, \
               L H : - : N";
    }
  }
}
