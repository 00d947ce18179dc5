* two fingers of one NMOS and a PMOS, written for the size tests
.subckt cell A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 VSS A Y VSS sg13_lv_nmos w=0.3u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
C0 Y VSS 1f
.ends
