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
    }
  }
  cell (dotgen_ncdff_2) {
    pin (CLK) {
      clock : true;
      direction : "input";
    }
  }
  cell (dotgen_dgdffn_1) {
    pin (CLK_N) {
      clock : true;
      direction : "input";
    }
  }
  cell (dotgen_gdlhq_1) {
    pin (GATE) {
      clock : true;
      direction : "input";
    }
  }
}
