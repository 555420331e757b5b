/* Arc tables for tests/test_time_net.py: ps and fF, one template of each
   variable order, made-up values that differ from row to row and column
   to column. */
library (arc_tables) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);

  lu_table_template (transition_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("1, 2, 4");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 4");
    index_2 ("10, 20");
  }

  cell (buffer) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (transition_first) {
          values ("11, 12, 14", "21, 22, 24");
        }
        cell_fall (load_first) {
          values ("31, 41", "32, 42", "34, 44");
        }
        rise_transition (transition_first) {
          index_1 ("15, 25");
          values ("5, 6, 8", "7, 8, 10");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (transition_first) {
          values ("11, 12, 14", "21, 22, 24");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (transition_first) {
          values ("11, 12, 14", "21, 22, 24");
        }
      }
    }
  }
}
