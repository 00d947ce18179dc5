Keeper ratio of dotgen_ncdff_1 with ckgb held at half VDD
* Template: dotgen.bench fills each {key}, with key one of
* models, section, vdd, temp, and w_DEVICE and l_DEVICE in um for each
* device below, read from the circuit description.
* Four small circuits, each with its own ckgb held at VDD/2:
* (a) the pull-up stack, CLK and compb low, against
* (b) the keeper NMOS path, ckg high;
* (c) the CLK NMOS, CLK high, against
* (d) the keeper PMOS path, ckg low.
* Each current is printed positive in the direction its path drives ckgb.

* models
.lib {models} {section}
.temp {temp}
.param vdd = {vdd}

* supplies
Vvdd vdd 0 {vdd}

* ckgb of each circuit held at VDD/2
Vpullup ckgb_pullup 0 {vdd/2}
Vkeeper_nmos ckgb_keeper_nmos 0 {vdd/2}
Vclk_nmos ckgb_clk_nmos 0 {vdd/2}
Vkeeper_pmos ckgb_keeper_pmos 0 {vdd/2}

* (a) pull-up stack, CLK and compb at 0 V
XMP_ck pu 0 vdd vdd sg13_lv_pmos w={w_MP_ck}u l={l_MP_ck}u ng=1 m=1
XMP_cmp ckgb_pullup 0 pu vdd sg13_lv_pmos w={w_MP_cmp}u l={l_MP_cmp}u ng=1 m=1

* (b) keeper NMOS path, ckg at VDD
XMN_k ckgb_keeper_nmos vdd kn 0 sg13_lv_nmos w={w_MN_k}u l={l_MN_k}u ng=1 m=1
XMN_kl kn vdd 0 0 sg13_lv_nmos w={w_MN_kl}u l={l_MN_kl}u ng=1 m=1

* (c) CLK NMOS, CLK at VDD
XMN_ck ckgb_clk_nmos vdd 0 0 sg13_lv_nmos w={w_MN_ck}u l={l_MN_ck}u ng=1 m=1

* (d) keeper PMOS path, ckg at 0 V
XMP_k ckgb_keeper_pmos 0 kp vdd sg13_lv_pmos w={w_MP_k}u l={l_MP_k}u ng=1 m=1
XMP_kl kp 0 vdd vdd sg13_lv_pmos w={w_MP_kl}u l={l_MP_kl}u ng=1 m=1

* operating point and currents
.control
op
let pullup_current = i(vpullup)
let keeper_nmos_current = -i(vkeeper_nmos)
let clk_nmos_current = -i(vclk_nmos)
let keeper_pmos_current = i(vkeeper_pmos)
print pullup_current keeper_nmos_current clk_nmos_current keeper_pmos_current
.endc

.end
