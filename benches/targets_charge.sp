Charge per cycle of dotgen_ncdff_1 and sg13g2_dfrbp_1 at 200 MHz, idle and toggling
* Template: dotgen.targets fills each {key}, with key one of models, section,
* buffer, kit, netlist, vdd, temp and maxstep.
* Each cell is run three times: holding D = Q = 0 (idle0), holding D = Q = 1
* (idle1), and with D toggling every cycle (toggle). Its CLK and D come through
* sg13g2_buf_2 on supplies apart from its own VDD. Charges are per cycle,
* averaged over the 8 cycles from 21.25 ns, mid low phase, to 61.25 ns.
* The CLK pin charge is the positive part of the current into the pin.

* models
.lib {models} {section}
.include {buffer}
.include {kit}
.include {netlist}
.temp {temp}
.param vdd = {vdd}

* supplies
Vvss vss 0 0
Vdd_ncdff_idle0 vdd_ncdff_idle0 0 {vdd}
Vdd_ncdff_idle1 vdd_ncdff_idle1 0 {vdd}
Vdd_ncdff_toggle vdd_ncdff_toggle 0 {vdd}
Vdd_dfrbp_idle0 vdd_dfrbp_idle0 0 {vdd}
Vdd_dfrbp_idle1 vdd_dfrbp_idle1 0 {vdd}
Vdd_dfrbp_toggle vdd_dfrbp_toggle 0 {vdd}
Vbuf_clock vbuf_clock 0 {vdd}
Vbuf_data vbuf_data 0 {vdd}

* ideal ramps, rising CLK edges at 2.5 ns + 5 ns k; the toggling D changes
* in the middle of the high phase, so the edge at 7.5 ns captures the first 1
Vclk clk 0 PULSE(0 {vdd} 2.475n 50p 50p 2.45n 5n)
Vtoggle toggle 0 PULSE(0 {vdd} 3.725n 50p 50p 4.95n 10n)
Vlow low 0 0
Vhigh high 0 {vdd}

* pin buffers
Xck_ncdff_idle0 ck_ncdff_idle0 clk vbuf_clock vss sg13g2_buf_2
Xck_ncdff_idle1 ck_ncdff_idle1 clk vbuf_clock vss sg13g2_buf_2
Xck_ncdff_toggle ck_ncdff_toggle clk vbuf_clock vss sg13g2_buf_2
Xck_dfrbp_idle0 ck_dfrbp_idle0 clk vbuf_clock vss sg13g2_buf_2
Xck_dfrbp_idle1 ck_dfrbp_idle1 clk vbuf_clock vss sg13g2_buf_2
Xck_dfrbp_toggle ck_dfrbp_toggle clk vbuf_clock vss sg13g2_buf_2
Xd_ncdff_idle0 d_ncdff_idle0 low vbuf_data vss sg13g2_buf_2
Xd_ncdff_idle1 d_ncdff_idle1 high vbuf_data vss sg13g2_buf_2
Xd_ncdff_toggle d_ncdff_toggle toggle vbuf_data vss sg13g2_buf_2
Xd_dfrbp_idle0 d_dfrbp_idle0 low vbuf_data vss sg13g2_buf_2
Xd_dfrbp_idle1 d_dfrbp_idle1 high vbuf_data vss sg13g2_buf_2
Xd_dfrbp_toggle d_dfrbp_toggle toggle vbuf_data vss sg13g2_buf_2

* CLK pin current sensors
Vpin_ncdff_idle0 ck_ncdff_idle0 pin_ncdff_idle0 0
Vpin_ncdff_idle1 ck_ncdff_idle1 pin_ncdff_idle1 0
Vpin_ncdff_toggle ck_ncdff_toggle pin_ncdff_toggle 0
Vpin_dfrbp_idle0 ck_dfrbp_idle0 pin_dfrbp_idle0 0
Vpin_dfrbp_idle1 ck_dfrbp_idle1 pin_dfrbp_idle1 0
Vpin_dfrbp_toggle ck_dfrbp_toggle pin_dfrbp_toggle 0
Bpos_ncdff_idle0 pos_ncdff_idle0 0 V=max(i(Vpin_ncdff_idle0), 0)
Bpos_ncdff_idle1 pos_ncdff_idle1 0 V=max(i(Vpin_ncdff_idle1), 0)
Bpos_ncdff_toggle pos_ncdff_toggle 0 V=max(i(Vpin_ncdff_toggle), 0)
Bpos_dfrbp_idle0 pos_dfrbp_idle0 0 V=max(i(Vpin_dfrbp_idle0), 0)
Bpos_dfrbp_idle1 pos_dfrbp_idle1 0 V=max(i(Vpin_dfrbp_idle1), 0)
Bpos_dfrbp_toggle pos_dfrbp_toggle 0 V=max(i(Vpin_dfrbp_toggle), 0)

* flops, RESET_B of the kit flop tied to its VDD, Q loaded with 10 fF
Xncdff_idle0 q_ncdff_idle0 pin_ncdff_idle0 d_ncdff_idle0 vdd_ncdff_idle0 vss dotgen_ncdff_1
Xncdff_idle1 q_ncdff_idle1 pin_ncdff_idle1 d_ncdff_idle1 vdd_ncdff_idle1 vss dotgen_ncdff_1
Xncdff_toggle q_ncdff_toggle pin_ncdff_toggle d_ncdff_toggle vdd_ncdff_toggle vss dotgen_ncdff_1
Xdfrbp_idle0 q_dfrbp_idle0 qn_dfrbp_idle0 pin_dfrbp_idle0 d_dfrbp_idle0 vdd_dfrbp_idle0
+ vdd_dfrbp_idle0 vss sg13g2_dfrbp_1
Xdfrbp_idle1 q_dfrbp_idle1 qn_dfrbp_idle1 pin_dfrbp_idle1 d_dfrbp_idle1 vdd_dfrbp_idle1
+ vdd_dfrbp_idle1 vss sg13g2_dfrbp_1
Xdfrbp_toggle q_dfrbp_toggle qn_dfrbp_toggle pin_dfrbp_toggle d_dfrbp_toggle vdd_dfrbp_toggle
+ vdd_dfrbp_toggle vss sg13g2_dfrbp_1
Cq_ncdff_idle0 q_ncdff_idle0 0 10f
Cq_ncdff_idle1 q_ncdff_idle1 0 10f
Cq_ncdff_toggle q_ncdff_toggle 0 10f
Cq_dfrbp_idle0 q_dfrbp_idle0 0 10f
Cq_dfrbp_idle1 q_dfrbp_idle1 0 10f
Cq_dfrbp_toggle q_dfrbp_toggle 0 10f

* analysis
* Gear, because trapezoidal ringing inflates a positive part. The idle VDD
* charge of the gated cell is a small difference of large edge charges, so
* reltol and trtol are tight.
.options method=gear reltol=1e-4 trtol=1
.tran 20p 62.5n 0 {maxstep}

* charge over the 8 cycles, in C
.meas tran sum_vdd_ncdff_idle0 integ i(Vdd_ncdff_idle0) from=21.25n to=61.25n
.meas tran sum_vdd_ncdff_idle1 integ i(Vdd_ncdff_idle1) from=21.25n to=61.25n
.meas tran sum_vdd_ncdff_toggle integ i(Vdd_ncdff_toggle) from=21.25n to=61.25n
.meas tran sum_vdd_dfrbp_idle0 integ i(Vdd_dfrbp_idle0) from=21.25n to=61.25n
.meas tran sum_vdd_dfrbp_idle1 integ i(Vdd_dfrbp_idle1) from=21.25n to=61.25n
.meas tran sum_vdd_dfrbp_toggle integ i(Vdd_dfrbp_toggle) from=21.25n to=61.25n
.meas tran sum_pin_ncdff_idle0 integ v(pos_ncdff_idle0) from=21.25n to=61.25n
.meas tran sum_pin_ncdff_idle1 integ v(pos_ncdff_idle1) from=21.25n to=61.25n
.meas tran sum_pin_ncdff_toggle integ v(pos_ncdff_toggle) from=21.25n to=61.25n
.meas tran sum_pin_dfrbp_idle0 integ v(pos_dfrbp_idle0) from=21.25n to=61.25n
.meas tran sum_pin_dfrbp_idle1 integ v(pos_dfrbp_idle1) from=21.25n to=61.25n
.meas tran sum_pin_dfrbp_toggle integ v(pos_dfrbp_toggle) from=21.25n to=61.25n

* figures per cycle, in fC
.meas tran vdd_charge_ncdff_idle0 param='-sum_vdd_ncdff_idle0/8*1e15'
.meas tran vdd_charge_ncdff_idle1 param='-sum_vdd_ncdff_idle1/8*1e15'
.meas tran vdd_charge_ncdff_toggle param='-sum_vdd_ncdff_toggle/8*1e15'
.meas tran vdd_charge_dfrbp_idle0 param='-sum_vdd_dfrbp_idle0/8*1e15'
.meas tran vdd_charge_dfrbp_idle1 param='-sum_vdd_dfrbp_idle1/8*1e15'
.meas tran vdd_charge_dfrbp_toggle param='-sum_vdd_dfrbp_toggle/8*1e15'
.meas tran clk_pin_charge_ncdff_idle0 param='sum_pin_ncdff_idle0/8*1e15'
.meas tran clk_pin_charge_ncdff_idle1 param='sum_pin_ncdff_idle1/8*1e15'
.meas tran clk_pin_charge_ncdff_toggle param='sum_pin_ncdff_toggle/8*1e15'
.meas tran clk_pin_charge_dfrbp_idle0 param='sum_pin_dfrbp_idle0/8*1e15'
.meas tran clk_pin_charge_dfrbp_idle1 param='sum_pin_dfrbp_idle1/8*1e15'
.meas tran clk_pin_charge_dfrbp_toggle param='sum_pin_dfrbp_toggle/8*1e15'

* Q at the end, and the toggling Q 0.2 ns before each edge from 27.5 ns to
* 62.5 ns, which holds the D of the edge before
.meas tran q_ncdff_idle0 find v(q_ncdff_idle0) at=61.25n
.meas tran q_ncdff_idle1 find v(q_ncdff_idle1) at=61.25n
.meas tran q_dfrbp_idle0 find v(q_dfrbp_idle0) at=61.25n
.meas tran q_dfrbp_idle1 find v(q_dfrbp_idle1) at=61.25n
.meas tran q_toggle_ncdff_edge5 find v(q_ncdff_toggle) at=27.3n
.meas tran q_toggle_ncdff_edge6 find v(q_ncdff_toggle) at=32.3n
.meas tran q_toggle_ncdff_edge7 find v(q_ncdff_toggle) at=37.3n
.meas tran q_toggle_ncdff_edge8 find v(q_ncdff_toggle) at=42.3n
.meas tran q_toggle_ncdff_edge9 find v(q_ncdff_toggle) at=47.3n
.meas tran q_toggle_ncdff_edge10 find v(q_ncdff_toggle) at=52.3n
.meas tran q_toggle_ncdff_edge11 find v(q_ncdff_toggle) at=57.3n
.meas tran q_toggle_ncdff_edge12 find v(q_ncdff_toggle) at=62.3n
.meas tran q_toggle_dfrbp_edge5 find v(q_dfrbp_toggle) at=27.3n
.meas tran q_toggle_dfrbp_edge6 find v(q_dfrbp_toggle) at=32.3n
.meas tran q_toggle_dfrbp_edge7 find v(q_dfrbp_toggle) at=37.3n
.meas tran q_toggle_dfrbp_edge8 find v(q_dfrbp_toggle) at=42.3n
.meas tran q_toggle_dfrbp_edge9 find v(q_dfrbp_toggle) at=47.3n
.meas tran q_toggle_dfrbp_edge10 find v(q_dfrbp_toggle) at=52.3n
.meas tran q_toggle_dfrbp_edge11 find v(q_dfrbp_toggle) at=57.3n
.meas tran q_toggle_dfrbp_edge12 find v(q_dfrbp_toggle) at=62.3n

.end
