* a device line without its width, written for the size tests
.subckt cell A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos l=0.13u
.ends
