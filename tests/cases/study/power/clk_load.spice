* a cell with two CLK gates, a CLK gate of another length and CLK wiring
.subckt dotgen_ncdff_1 Q CLK D VDD VSS
X1 VSS CLK ckgb VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X2 VDD CLK pu VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X3 Q D VSS VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
Cw0 CLK VDD 1.5e-16
Cw1 CLK ckg 0.5e-16
Cw2 D VSS 3e-16
.ends dotgen_ncdff_1

.subckt dotgen_ncdff_2 Q CLK D VDD VSS
X1 VSS CLK ckgb VSS sg13_lv_nmos w=0.3u l=0.2u pre_layout=0
.ends dotgen_ncdff_2

.subckt dotgen_ncdff_3 Q CLK D VDD VSS
X1 VSS D ckgb VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
.ends dotgen_ncdff_3
