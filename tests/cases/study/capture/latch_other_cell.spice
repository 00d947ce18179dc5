* dotgen_gdllq_1, extracted by Magic
.subckt dotgen_gdllq_1 Q D GATE VDD VSS
X0 db D VDD VDD sg13_lv_pmos w=0.75u l=0.13u
X1 db D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X2 ckgb D xa VSS sg13_lv_nmos w=0.6u l=0.13u
X3 xa m1 xn VSS sg13_lv_nmos w=0.6u l=0.13u
X4 ckgb db xb VSS sg13_lv_nmos w=0.6u l=0.13u
X5 xb Q xn VSS sg13_lv_nmos w=0.6u l=0.13u
X6 xn GATE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X7 ckgb GATE VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X8 xp D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X9 xp m1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X10 ckgb db xp VDD sg13_lv_pmos w=0.3u l=0.13u
X11 ckgb Q xp VDD sg13_lv_pmos w=0.3u l=0.13u
X12 ckg ckgb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X13 ckg ckgb VSS VSS sg13_lv_nmos w=0.45u l=0.13u
X14 m1 ckg db VSS sg13_lv_nmos w=0.225u l=0.13u
X15 db ckg m1 VSS sg13_lv_nmos w=0.225u l=0.13u
X16 m1 ckgb db VDD sg13_lv_pmos w=0.6u l=0.13u
X17 m2 m1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X18 m2 m1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X19 mfp m2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X20 m1 ckg mfp VDD sg13_lv_pmos w=0.3u l=0.13u
X21 m1 ckgb mfn VSS sg13_lv_nmos w=0.3u l=0.13u
X22 mfn m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X23 Q m1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
X24 Q m1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 GATE ckg 2.1e-17
Cw1 m1 VSS 3.4e-16
.ends

.subckt sg13g2_buf_2 X A VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
