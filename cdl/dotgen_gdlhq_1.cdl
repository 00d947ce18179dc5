.SUBCKT dotgen_gdlhq_1 Q D GATE VDD VSS
*.PININFO Q:O D:I GATE:I VDD:B VSS:B
MP_din db D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN_din db D VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN_xd ckgb D xa VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN_xm xa m1 xn VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN_xdb ckgb db xb VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN_xq xb Q xn VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN_gt xn GATE VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_gt ckgb GATE VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MP_xd xp D VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP_xm xp m1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP_xdb ckgb db xp VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP_xq ckgb Q xp VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP_ckg ckg ckgb VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN_ckg ckg ckgb VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MN_tg m1 ckg db VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP_tg m1 ckgb db VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MP_mi m2 m1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN_mi m2 m1 VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP_mfa mfp m2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP_mfb m1 ckg mfp VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN_mfb m1 ckgb mfn VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN_mfa mfn m2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP_q Q m1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN_q Q m1 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
.ENDS
