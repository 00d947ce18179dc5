library (case_slow) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_voltage : 1.08;
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.174, 0.6408");
  }
  cell (dotgen_ncdff_1) {
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.37, 0.470, 0.870");
        }
        fall_constraint (pulse_3) {
          values ("0.57, 0.670, 1.070");
        }
      }
    }
  }
  cell (dotgen_ncdff_2) {
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.33, 0.430, 0.830");
        }
        fall_constraint (pulse_3) {
          values ("0.5, 0.600, 1.000");
        }
      }
    }
  }
  cell (dotgen_dgdffn_1) {
    pin (CLK_N) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK_N";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.45, 0.550, 0.950");
        }
        fall_constraint (pulse_3) {
          values ("0.65, 0.750, 1.150");
        }
      }
    }
  }
  cell (dotgen_gdlhq_1) {
    pin (GATE) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          values ("0.61, 0.710, 1.110");
        }
      }
    }
  }
}
