* dotgen_ncdff_1 with a keeper NMOS of 2 um length
.subckt dotgen_ncdff_1 Q CLK D VDD VSS
X0 m2 m1 VSS VSS sg13_lv_nmos ad=0.14675p pd=1.11u as=0.1285p ps=1.06u w=0.4u l=0.13u pre_layout=0
X1 kn VDD VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=0.144p ps=1.56u w=0.3u l=2u pre_layout=0
X2 mfn ckg m1 VSS sg13_lv_nmos ad=0.2175p pd=1.75u as=99f ps=0.96u w=0.3u l=0.13u pre_layout=0
X3 m2 m1 VDD VDD sg13_lv_pmos ad=0.16325p pd=1.16u as=0.158p ps=1.16u w=0.5u l=0.13u pre_layout=0
X4 compb Q db VDD sg13_lv_pmos ad=0.2175p pd=1.75u as=0.144p ps=1.56u w=0.3u l=0.13u pre_layout=0
X5 VSS CLK ckgb VSS sg13_lv_nmos ad=0.144p pd=1.56u as=99f ps=0.96u w=0.3u l=0.13u pre_layout=0
X6 m1 ckgb db VSS sg13_lv_nmos ad=99f pd=0.96u as=0.4245p ps=2.05u w=0.3u l=0.13u pre_layout=0
X7 pu compb ckgb VDD sg13_lv_pmos ad=0.237p pd=1.41u as=0.36p ps=2.46u w=0.75u l=0.13u pre_layout=0
X8 VSS m2 mfn VSS sg13_lv_nmos ad=0.1285p pd=1.06u as=0.2175p ps=1.75u w=0.3u l=0.13u pre_layout=0
X9 VDD ckgb ckg VDD sg13_lv_pmos ad=0.1875p pd=1.26u as=0.288p ps=2.16u w=0.6u l=0.13u pre_layout=0
X10 kp VSS VDD VDD sg13_lv_pmos ad=27f pd=0.48u as=0.1875p ps=1.26u w=0.3u l=0.2u pre_layout=0
X11 s2 s1 VDD VDD sg13_lv_pmos ad=0.288p pd=2.16u as=0.1875p ps=1.26u w=0.6u l=0.13u pre_layout=0
X12 Q s2 VSS VSS sg13_lv_nmos ad=0.288p pd=2.16u as=0.198p ps=1.26u w=0.6u l=0.13u pre_layout=0
X13 ckg ckgb VSS VSS sg13_lv_nmos ad=0.288p pd=2.16u as=0.288p ps=2.16u w=0.6u l=0.13u pre_layout=0
X14 VDD CLK pu VDD sg13_lv_pmos ad=0.216p pd=1.86u as=0.237p ps=1.41u w=0.45u l=0.13u pre_layout=0
X15 db D VSS VSS sg13_lv_nmos ad=0.4245p pd=2.05u as=0.288p ps=2.16u w=0.6u l=0.13u pre_layout=0
X16 VDD s2 sfp VDD sg13_lv_pmos ad=0.1875p pd=1.26u as=0.2175p ps=1.75u w=0.3u l=0.13u pre_layout=0
X17 mfp ckgb m1 VDD sg13_lv_pmos ad=0.2175p pd=1.75u as=0.1875p ps=1.26u w=0.3u l=0.13u pre_layout=0
X18 VSS db dbb VSS sg13_lv_nmos ad=0.198p pd=1.26u as=0.198p ps=1.26u w=0.6u l=0.13u pre_layout=0
X19 sfp ckg s1 VDD sg13_lv_pmos ad=0.2175p pd=1.75u as=0.321p ps=1.9u w=0.3u l=0.13u pre_layout=0
X20 sfn ckgb s1 VSS sg13_lv_nmos ad=0.2175p pd=1.75u as=0.321p ps=1.9u w=0.3u l=0.13u pre_layout=0
X21 compb s2 db VSS sg13_lv_nmos ad=0.42975p pd=2.05u as=0.216p ps=1.86u w=0.45u l=0.13u pre_layout=0
X22 dbb Q compb VSS sg13_lv_nmos ad=0.198p pd=1.26u as=0.42975p ps=2.05u w=0.6u l=0.13u pre_layout=0
X23 VDD m2 mfp VDD sg13_lv_pmos ad=0.158p pd=1.16u as=0.2175p ps=1.75u w=0.3u l=0.13u pre_layout=0
X24 ckgb ckg kp VDD sg13_lv_pmos ad=0.144p pd=1.56u as=27f ps=0.48u w=0.3u l=0.13u pre_layout=0
X25 VSS s2 sfn VSS sg13_lv_nmos ad=0.14325p pd=1.11u as=0.2175p ps=1.75u w=0.3u l=0.13u pre_layout=0
X26 dbb s2 compb VDD sg13_lv_pmos ad=99f pd=0.96u as=0.2175p ps=1.75u w=0.3u l=0.13u pre_layout=0
X27 m1 ckg db VDD sg13_lv_pmos ad=0.1875p pd=1.26u as=0.5385p ps=2.2u w=0.6u l=0.13u pre_layout=0
X28 s1 ckg m2 VSS sg13_lv_nmos ad=0.321p pd=1.9u as=0.14675p ps=1.11u w=0.45u l=0.13u pre_layout=0
X29 VDD db dbb VDD sg13_lv_pmos ad=0.23175p pd=1.41u as=99f ps=0.96u w=0.3u l=0.13u pre_layout=0
X30 ckgb ckg kn VSS sg13_lv_nmos ad=99f pd=0.96u as=27f ps=0.48u w=0.3u l=0.13u pre_layout=0
X31 db D VDD VDD sg13_lv_pmos ad=0.5385p pd=2.2u as=0.36p ps=2.46u w=0.75u l=0.13u pre_layout=0
X32 s1 ckgb m2 VDD sg13_lv_pmos ad=0.321p pd=1.9u as=0.16325p ps=1.16u w=0.45u l=0.13u pre_layout=0
X33 s2 s1 VSS VSS sg13_lv_nmos ad=0.216p pd=1.86u as=0.14325p ps=1.11u w=0.45u l=0.13u pre_layout=0
X34 Q s2 VDD VDD sg13_lv_pmos ad=0.36p pd=2.46u as=0.23175p ps=1.41u w=0.75u l=0.13u pre_layout=0
Cw0 CLK Q 2.18e-18
Cw1 CLK VDD 1.5161e-16
Cw2 CLK VSS 1.4865e-16
Cw3 CLK ckg 3.567e-17
.ends
