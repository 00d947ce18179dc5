Capture and hold of dotgen_ncdff_1 at 200 MHz
* Template: dotgen.bench fills each {key}, with key one of
* models, section, netlist, vdd, temp and maxstep.
* Rising CLK edges at 2.5 ns + 5 ns k; D at edges 0 to 8 is 0 1 1 1 1 0 0 0 0.
* D pulses away from Q and back while CLK is high in cycles 3 and 7.

* models
.lib {models} {section}
.include {netlist}
.temp {temp}
.param vdd = {vdd}

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* sources, ideal ramps of 50 ps
Vclk clk 0 PULSE(0 {vdd} 2.475n 50p 50p 2.45n 5n)
Vd d 0 PWL(0 0
+ 6.225n 0 6.275n {vdd}
+ 18.0n {vdd} 18.05n 0 19.5n 0 19.55n {vdd}
+ 23.725n {vdd} 23.775n 0
+ 38.0n 0 38.05n {vdd} 39.5n {vdd} 39.55n 0)

* device under test
Xdut q clk d vdd vss dotgen_ncdff_1
Cq q 0 5f

* analysis
.param maxstep = 20p
.tran 20p 47.5n 0 {maxstep}

* Q at the end of each cycle
.meas tran q_cycle0 find v(q) at=7.3n
.meas tran q_cycle1 find v(q) at=12.3n
.meas tran q_cycle2 find v(q) at=17.3n
.meas tran q_cycle3 find v(q) at=22.3n
.meas tran q_cycle4 find v(q) at=27.3n
.meas tran q_cycle5 find v(q) at=32.3n
.meas tran q_cycle6 find v(q) at=37.3n
.meas tran q_cycle7 find v(q) at=42.3n
.meas tran q_cycle8 find v(q) at=47.3n

* Q through the two pulse cycles
.meas tran q_pulse_high_min min v(q) from=17.5n to=22.5n
.meas tran q_pulse_low_max max v(q) from=37.5n to=42.5n

.end
