library (case_typ) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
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
          values ("0.21, 0.310, 0.710");
        }
        fall_constraint (pulse_3) {
          values ("0.35, 0.450, 0.850");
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
          values ("0.2, 0.300, 0.700");
        }
        fall_constraint (pulse_3) {
          values ("0.3, 0.400, 0.800");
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
          values ("0.25, 0.350, 0.750");
        }
        fall_constraint (pulse_3) {
          values ("0.4, 0.500, 0.900");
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
        rise_constraint (pulse_3) {
          values ("0.3, 0.400, 0.800");
        }
        fall_constraint (pulse_3) {
          values ("0.45, 0.550, 0.950");
        }
      }
    }
  }
}
