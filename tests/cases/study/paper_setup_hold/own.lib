/* Made-up constraint tables of two drawn flops and a drawn latch for the
   paper_setup_hold post, with the D slew on index_1. The latch's setup and
   hold are to the fall of GATE, its closing edge. */
library (nokit_typ) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1");
    index_2 ("0.02, 0.1");
  }
  cell (dotgen_testff_1) {
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.5, 0.6", "0.7, 0.9");
        }
        fall_constraint (constraint_2x2) {
          values ("0.45, 0.55", "0.65, 0.85");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.05, 0.01", "-0.11, -0.03");
        }
        fall_constraint (constraint_2x2) {
          values ("0.04, 0.1", "-0.02, 0.06");
        }
      }
    }
  }
  cell (dotgen_otherff_1) {
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.5, 0.6", "0.7, 0.9");
        }
        fall_constraint (constraint_2x2) {
          values ("0.45, 0.55", "0.65, 0.85");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.05, 0.01", "-0.11, -0.03");
        }
        fall_constraint (constraint_2x2) {
          values ("0.04, 0.1", "-0.02, 0.06");
        }
      }
    }
  }
  cell (dotgen_testlatch_1) {
    pin (GATE) {
      direction : input;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ("0.1, 0.12", "0.14, 0.18");
        }
        fall_constraint (constraint_2x2) {
          values ("0.17, 0.19", "0.21, 0.25");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ("-0.08, -0.07", "-0.1, -0.09");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.14, -0.13", "-0.16, -0.15");
        }
      }
    }
  }
}
