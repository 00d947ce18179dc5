* cells with clock-pin gates, a gate of another length and clock-pin wiring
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

* a latch with two GATE gates and GATE wiring, and one whose clock pin is named CLK
.subckt dotgen_gdlhq_1 Q D GATE VDD VSS
X1 xn GATE VSS VSS sg13_lv_nmos w=0.6u l=0.13u pre_layout=0
X2 ckgb GATE VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X3 Q D VSS VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
Cw0 GATE VSS 1e-16
.ends dotgen_gdlhq_1

.subckt dotgen_gdlhq_2 Q D CLK VDD VSS
X1 xn CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u pre_layout=0
.ends dotgen_gdlhq_2
