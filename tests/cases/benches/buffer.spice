* not a flop
.subckt dotgen_ncdff_1 Q CLK D VDD VSS
MP_a n D VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN_a n D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_b Q n VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN_b Q n VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN_c CLK CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
