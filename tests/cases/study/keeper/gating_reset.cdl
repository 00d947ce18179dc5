* three-device pull-up with a RESET PMOS at VDD, and a RESET NMOS beside the CLK NMOS
.SUBCKT gating_reset CLK compb ckg RESET VDD VSS
MN_ck ckgb CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN_rst VSS RESET ckgb VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP_rst pr RESET VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP_ck pu CLK pr VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP_cmp ckgb compb pu VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP_ckg ckg ckgb VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN_ckg ckg ckgb VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_kl kp VSS VDD VDD sg13_lv_pmos m=1 w=300.00n l=200.00n ng=1
MP_k kp ckg ckgb VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN_k ckgb ckg kn VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN_kl kn VDD VSS VSS sg13_lv_nmos m=1 w=300.00n l=2500.00n ng=1
.ENDS
