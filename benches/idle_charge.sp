Idle charge per clock cycle of dotgen_ncdff_1 and sg13g2_dfrbp_1 at 200 MHz
* Template: dotgen.bench fills each {key}, with key one of
* models, section, stdcells, netlist, vdd, temp and maxstep.
* Each flop holds D = Q = 0 (d0) or 1 (d1). Its CLK and D come through
* sg13g2_buf_2 on supplies apart from its own VDD. Charges are per cycle,
* averaged over the 8 cycles from 21.25 ns, mid low phase, to 61.25 ns.
* The CLK pin charge is the positive part of the current into the pin.

* models
.lib {models} {section}
.include {stdcells}
.include {netlist}
.temp {temp}
.param vdd = {vdd}

* supplies
Vvss vss 0 0
Vdd_ncdff_d0 vdd_ncdff_d0 0 {vdd}
Vdd_ncdff_d1 vdd_ncdff_d1 0 {vdd}
Vdd_dfrbp_d0 vdd_dfrbp_d0 0 {vdd}
Vdd_dfrbp_d1 vdd_dfrbp_d1 0 {vdd}
Vbuf_ncdff_d0 vbuf_ncdff_d0 0 {vdd}
Vbuf_ncdff_d1 vbuf_ncdff_d1 0 {vdd}
Vbuf_dfrbp_d0 vbuf_dfrbp_d0 0 {vdd}
Vbuf_dfrbp_d1 vbuf_dfrbp_d1 0 {vdd}
Vbuf_data vbuf_data 0 {vdd}
Vref vref 0 {vdd}

* ideal ramps, rising CLK edges at 2.5 ns + 5 ns k for 13 cycles, then CLK
* stays low until 110 ns and high after it, for the leakage in each state
Vclk clk clk_step PULSE(0 {vdd} 2.475n 50p 50p 2.45n 5n 13)
Vclk_step clk_step 0 PWL(0 0 110n 0 110.05n {vdd})
Vlow low 0 0
Vhigh high 0 {vdd}

* pin buffers
Xck_ncdff_d0 ck_ncdff_d0 clk vbuf_ncdff_d0 vss sg13g2_buf_2
Xck_ncdff_d1 ck_ncdff_d1 clk vbuf_ncdff_d1 vss sg13g2_buf_2
Xck_dfrbp_d0 ck_dfrbp_d0 clk vbuf_dfrbp_d0 vss sg13g2_buf_2
Xck_dfrbp_d1 ck_dfrbp_d1 clk vbuf_dfrbp_d1 vss sg13g2_buf_2
Xd_ncdff_d0 d_ncdff_d0 low vbuf_data vss sg13g2_buf_2
Xd_ncdff_d1 d_ncdff_d1 high vbuf_data vss sg13g2_buf_2
Xd_dfrbp_d0 d_dfrbp_d0 low vbuf_data vss sg13g2_buf_2
Xd_dfrbp_d1 d_dfrbp_d1 high vbuf_data vss sg13g2_buf_2

* CLK pin current sensors
Vpin_ncdff_d0 ck_ncdff_d0 pin_ncdff_d0 0
Vpin_ncdff_d1 ck_ncdff_d1 pin_ncdff_d1 0
Vpin_dfrbp_d0 ck_dfrbp_d0 pin_dfrbp_d0 0
Vpin_dfrbp_d1 ck_dfrbp_d1 pin_dfrbp_d1 0
Bpos_ncdff_d0 pos_ncdff_d0 0 V=max(i(Vpin_ncdff_d0), 0)
Bpos_ncdff_d1 pos_ncdff_d1 0 V=max(i(Vpin_ncdff_d1), 0)
Bpos_dfrbp_d0 pos_dfrbp_d0 0 V=max(i(Vpin_dfrbp_d0), 0)
Bpos_dfrbp_d1 pos_dfrbp_d1 0 V=max(i(Vpin_dfrbp_d1), 0)

* devices under test, RESET_B of the kit flop tied high
Xncdff_d0 q_ncdff_d0 pin_ncdff_d0 d_ncdff_d0 vdd_ncdff_d0 vss dotgen_ncdff_1
Xncdff_d1 q_ncdff_d1 pin_ncdff_d1 d_ncdff_d1 vdd_ncdff_d1 vss dotgen_ncdff_1
Xdfrbp_d0 q_dfrbp_d0 qn_dfrbp_d0 pin_dfrbp_d0 d_dfrbp_d0 vdd_dfrbp_d0 vdd_dfrbp_d0 vss sg13g2_dfrbp_1
Xdfrbp_d1 q_dfrbp_d1 qn_dfrbp_d1 pin_dfrbp_d1 d_dfrbp_d1 vdd_dfrbp_d1 vdd_dfrbp_d1 vss sg13g2_dfrbp_1
Cq_ncdff_d0 q_ncdff_d0 0 5f
Cq_ncdff_d1 q_ncdff_d1 0 5f
Cq_dfrbp_d0 q_dfrbp_d0 0 5f
Cq_dfrbp_d1 q_dfrbp_d1 0 5f

* gate charge per area, 10 um wide devices driven like CLK, L 0.13 um as the
* CLK devices and L 10 um for the area alone
Vgate_nmos clk gate_nmos 0
Vgate_pmos clk gate_pmos 0
Vlong_nmos clk long_nmos 0
Vlong_pmos clk long_pmos 0
Xgate_nmos vss gate_nmos vss vss sg13_lv_nmos w=10u l=0.13u
Xgate_pmos vref gate_pmos vref vref sg13_lv_pmos w=10u l=0.13u
Xlong_nmos vss long_nmos vss vss sg13_lv_nmos w=10u l=10u
Xlong_pmos vref long_pmos vref vref sg13_lv_pmos w=10u l=10u
Bpos_nmos pos_nmos 0 V=max(i(Vgate_nmos), 0)
Bpos_pmos pos_pmos 0 V=max(i(Vgate_pmos), 0)
Bpos_long_nmos pos_long_nmos 0 V=max(i(Vlong_nmos), 0)
Bpos_long_pmos pos_long_pmos 0 V=max(i(Vlong_pmos), 0)

* analysis
* Gear, because trapezoidal ringing inflates a positive part. The idle VDD
* charge is a small difference of large edge charges, so reltol and trtol are
* tight. A 0.5 ps step moves it by about a quarter (0.004 fC at most).
.param maxstep = 20p
.options method=gear reltol=1e-4 trtol=1
.tran 20p 150n 0 {maxstep}

* charge over the 8 cycles, in C
.meas tran sum_vdd_ncdff_d0 integ i(Vdd_ncdff_d0) from=21.25n to=61.25n
.meas tran sum_vdd_ncdff_d1 integ i(Vdd_ncdff_d1) from=21.25n to=61.25n
.meas tran sum_vdd_dfrbp_d0 integ i(Vdd_dfrbp_d0) from=21.25n to=61.25n
.meas tran sum_vdd_dfrbp_d1 integ i(Vdd_dfrbp_d1) from=21.25n to=61.25n
.meas tran sum_pin_ncdff_d0 integ v(pos_ncdff_d0) from=21.25n to=61.25n
.meas tran sum_pin_ncdff_d1 integ v(pos_ncdff_d1) from=21.25n to=61.25n
.meas tran sum_pin_dfrbp_d0 integ v(pos_dfrbp_d0) from=21.25n to=61.25n
.meas tran sum_pin_dfrbp_d1 integ v(pos_dfrbp_d1) from=21.25n to=61.25n
.meas tran sum_buf_ncdff_d0 integ i(Vbuf_ncdff_d0) from=21.25n to=61.25n
.meas tran sum_buf_ncdff_d1 integ i(Vbuf_ncdff_d1) from=21.25n to=61.25n
.meas tran sum_buf_dfrbp_d0 integ i(Vbuf_dfrbp_d0) from=21.25n to=61.25n
.meas tran sum_buf_dfrbp_d1 integ i(Vbuf_dfrbp_d1) from=21.25n to=61.25n
.meas tran sum_gate_nmos integ v(pos_nmos) from=21.25n to=61.25n
.meas tran sum_gate_pmos integ v(pos_pmos) from=21.25n to=61.25n
.meas tran sum_long_nmos integ v(pos_long_nmos) from=21.25n to=61.25n
.meas tran sum_long_pmos integ v(pos_long_pmos) from=21.25n to=61.25n

* supply current after 35 ns in each clock state, in A
.meas tran avg_high_ncdff_d0 avg i(Vdd_ncdff_d0) from=145n to=150n
.meas tran avg_high_ncdff_d1 avg i(Vdd_ncdff_d1) from=145n to=150n
.meas tran avg_high_dfrbp_d0 avg i(Vdd_dfrbp_d0) from=145n to=150n
.meas tran avg_high_dfrbp_d1 avg i(Vdd_dfrbp_d1) from=145n to=150n
.meas tran avg_low_ncdff_d0 avg i(Vdd_ncdff_d0) from=100n to=105n
.meas tran avg_low_ncdff_d1 avg i(Vdd_ncdff_d1) from=100n to=105n
.meas tran avg_low_dfrbp_d0 avg i(Vdd_dfrbp_d0) from=100n to=105n
.meas tran avg_low_dfrbp_d1 avg i(Vdd_dfrbp_d1) from=100n to=105n

* figures per cycle, in fC, nA and V
.meas tran vdd_charge_ncdff_d0 param='-sum_vdd_ncdff_d0/8*1e15'
.meas tran vdd_charge_ncdff_d1 param='-sum_vdd_ncdff_d1/8*1e15'
.meas tran vdd_charge_dfrbp_d0 param='-sum_vdd_dfrbp_d0/8*1e15'
.meas tran vdd_charge_dfrbp_d1 param='-sum_vdd_dfrbp_d1/8*1e15'
.meas tran clk_pin_charge_ncdff_d0 param='sum_pin_ncdff_d0/8*1e15'
.meas tran clk_pin_charge_ncdff_d1 param='sum_pin_ncdff_d1/8*1e15'
.meas tran clk_pin_charge_dfrbp_d0 param='sum_pin_dfrbp_d0/8*1e15'
.meas tran clk_pin_charge_dfrbp_d1 param='sum_pin_dfrbp_d1/8*1e15'
.meas tran clk_buffer_charge_ncdff_d0 param='-sum_buf_ncdff_d0/8*1e15'
.meas tran clk_buffer_charge_ncdff_d1 param='-sum_buf_ncdff_d1/8*1e15'
.meas tran clk_buffer_charge_dfrbp_d0 param='-sum_buf_dfrbp_d0/8*1e15'
.meas tran clk_buffer_charge_dfrbp_d1 param='-sum_buf_dfrbp_d1/8*1e15'
.meas tran vdd_current_high_ncdff_d0 param='-avg_high_ncdff_d0*1e9'
.meas tran vdd_current_high_ncdff_d1 param='-avg_high_ncdff_d1*1e9'
.meas tran vdd_current_high_dfrbp_d0 param='-avg_high_dfrbp_d0*1e9'
.meas tran vdd_current_high_dfrbp_d1 param='-avg_high_dfrbp_d1*1e9'
.meas tran vdd_current_low_ncdff_d0 param='-avg_low_ncdff_d0*1e9'
.meas tran vdd_current_low_ncdff_d1 param='-avg_low_ncdff_d1*1e9'
.meas tran vdd_current_low_dfrbp_d0 param='-avg_low_dfrbp_d0*1e9'
.meas tran vdd_current_low_dfrbp_d1 param='-avg_low_dfrbp_d1*1e9'
.meas tran gate_charge_area_nmos param='sum_gate_nmos/8*1e15/1.3'
.meas tran gate_charge_area_pmos param='sum_gate_pmos/8*1e15/1.3'
.meas tran gate_charge_area_long_nmos param='sum_long_nmos/8*1e15/100'
.meas tran gate_charge_area_long_pmos param='sum_long_pmos/8*1e15/100'
.meas tran q_ncdff_d0 find v(q_ncdff_d0) at=61.25n
.meas tran q_ncdff_d1 find v(q_ncdff_d1) at=61.25n
.meas tran q_dfrbp_d0 find v(q_dfrbp_d0) at=61.25n
.meas tran q_dfrbp_d1 find v(q_dfrbp_d1) at=61.25n

.end
