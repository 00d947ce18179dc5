.SUBCKT dotgen_ncdffr_1 Q CLK D RESET_B VDD VSS
*.PININFO Q:O CLK:I D:I RESET_B:I VDD:B VSS:B
MP_rin RESET RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN_rin RESET RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP_din db D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN_din db D VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_dbb dbb db VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN_dbb dbb db VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_xa compb Q db VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN_xa compb s2 db VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP_xb compb s2 dbb VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN_xb compb Q dbb VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN_ck ckgb CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP_ck pu CLK VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN_rck ckgb RESET VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP_rck pr RESET pu VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP_cmp ckgb compb pr VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP_ckg ckg ckgb VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN_ckg ckg ckgb VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_kl kp VSS VDD VDD sg13_lv_pmos m=1 w=300.00n l=200.00n ng=1
MP_k ckgb ckg kp VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN_k ckgb ckg kn VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN_kl kn VDD VSS VSS sg13_lv_nmos m=1 w=300.00n l=3500.00n ng=1
MN_tgm m1 ckgb db VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP_tgm m1 ckg db VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP_mi m2 m1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN_mi m2 m1 VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP_mfa mfp m2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP_mfb m1 ckgb mfp VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN_mfb m1 ckg mfn VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN_mfa mfn m2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN_tgs s1 ckg m2 VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP_tgs s1 ckgb m2 VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP_si s2 s1 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN_si s2 s1 VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP_sfa sfp s2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP_sfb s1 ckg sfp VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN_sfb s1 ckgb sfn VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN_sfa sfn s2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN_rm m2 RESET VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN_rs s1 RESET VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP_q Q s2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN_q Q s2 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
.ENDS
