/* Leakage groups in reset, in the characteriser's and the kit's styles */
library (reset_leakage) {
  leakage_power_unit : "1pW";
  cell (dotgen_ncdffr_1) {
    cell_leakage_power : 1205.26;
    leakage_power () {
      value : 1200.1;
      when : "!CLK&!D&!Q&RESET_B";
    }
    leakage_power () {
      value : 1189.44;
      when : "!CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1248.77;
      when : "!CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1197.34;
      when : "CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1226.66;
      when : "CLK&D&!Q&!RESET_B";
    }
  }
  cell (sg13g2_dfrbp_1) {
    leakage_power () {
      value : 488.102;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 490.231;
      when : "!CLK&D&!RESET_B&!Q*Q_N";
    }
    leakage_power () {
      value : 486.747;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 488.876;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 652.115;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
  }
  cell (dotgen_ncdffr_2) {
    leakage_power () {
      value : 1189.44;
      when : "!CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1248.77;
      when : "!CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1197.34;
      when : "CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1226.66;
      when : "CLK&D&!Q&RESET_B";
    }
  }
  cell (dotgen_ncdffr_3) {
    leakage_power () {
      value : 1189.44;
      when : "!CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1190.02;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1248.77;
      when : "!CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1197.34;
      when : "CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1226.66;
      when : "CLK&D&!Q&!RESET_B";
    }
  }
  cell (dotgen_ncdffr_4) {
    leakage_power () {
      value : 1189.44;
      when : "!CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1248.77;
      when : "!CLK&D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1.19.7e3;
      when : "CLK&!D&!Q&!RESET_B";
    }
    leakage_power () {
      value : 1226.66;
      when : "CLK&D&!Q&!RESET_B";
    }
  }
}
