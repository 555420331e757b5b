/* Arc tables for tests/test_arnoldi.py: ps and fF, made-up values whose
   corners all differ. At 20 ps into 6 fF, driver's rise slew gives a slew
   resistance just below its delay resistance and its fall slew one just
   above; swapped has the two slew tables the other way round. The other
   cells are unusable. */
library (arnoldi_tables) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 3, 7");
  }

  cell (driver) {
    pin (A) {
      direction : "input";
      capacitance : 2;
    }
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("20, 26, 35", "24, 31, 41", "30, 38, 50");
        }
        rise_transition (delay_3x3) {
          values ("8, 13, 20", "12, 17, 22.03", "18, 24, 31");
        }
        cell_fall (delay_3x3) {
          values ("20, 26, 35", "24, 31, 41", "30, 38, 50");
        }
        fall_transition (delay_3x3) {
          values ("7, 12, 19", "12, 17, 22.09", "17, 25, 33");
        }
      }
    }
  }

  cell (swapped) {
    pin (A) {
      direction : "input";
      capacitance : 2;
    }
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("20, 26, 35", "24, 31, 41", "30, 38, 50");
        }
        rise_transition (delay_3x3) {
          values ("7, 12, 19", "12, 17, 22.09", "17, 25, 33");
        }
        cell_fall (delay_3x3) {
          values ("20, 26, 35", "24, 31, 41", "30, 38, 50");
        }
        fall_transition (delay_3x3) {
          values ("8, 13, 20", "12, 17, 22.03", "18, 24, 31");
        }
      }
    }
  }

  cell (falling_delay) {
    pin (A) {
      direction : "input";
      capacitance : 2;
    }
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("20, 19, 18", "24, 23, 22", "30, 29, 28");
        }
        rise_transition (delay_3x3) {
          values ("8, 13, 20", "12, 17, 22.03", "18, 24, 31");
        }
      }
    }
  }

  cell (short_row) {
    pin (A) {
      direction : "input";
      capacitance : 2;
    }
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("20, 26, 35", "24, 31", "30, 38, 50");
        }
        rise_transition (delay_3x3) {
          values ("8, 13, 20", "12, 17, 22.03", "18, 24, 31");
        }
      }
    }
  }

  cell (repeated_load) {
    pin (A) {
      direction : "input";
      capacitance : 2;
    }
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_2 ("1, 3, 3");
          values ("20, 26, 35", "24, 31, 41", "30, 38, 50");
        }
        rise_transition (delay_3x3) {
          values ("8, 13, 20", "12, 17, 22.03", "18, 24, 31");
        }
      }
    }
  }
}
