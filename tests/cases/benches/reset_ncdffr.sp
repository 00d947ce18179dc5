Reset of dotgen_ncdffr_1 with CLK running, stopped high and stopped low
* Template: dotgen.bench fills each {key}, with key one of
* models, section, netlist, vdd, temp and waves.
* CLK rises at 2.5 7.5 12.5 17.5 22.5 27.5 42.5 60 65 ns, high 2.5 ns
* except from 27.5 to 40 (stopped high) and low from 45 to 60 (stopped low).
* RESET_B is low from 8 to 19 (CLK running, Q = 1, D = 1, D toggles),
* from 29 to 36 (CLK high, Q = 1, D toggles), from 47 to 53 (CLK low, Q = 1,
* D = 0, so the gating is awake and the slave holds) and from 55 to 56.5
* (CLK low, Q = 0, D = 1, so the master is open on db = 0).
* Captures: 1 at 2.5 ns, 1 at 22.5 after a release, 1 at 42.5,
* 1 at 60 after a release, and 0 at 65.

* models
.lib {models} {section}
.include {netlist}
.temp {temp}
.param vdd = {vdd}

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* sources, ideal ramps of 50 ps
Vclk clk 0 PWL(0 0
+ 2.475n 0 2.525n {vdd} 4.975n {vdd} 5.025n 0
+ 7.475n 0 7.525n {vdd} 9.975n {vdd} 10.025n 0
+ 12.475n 0 12.525n {vdd} 14.975n {vdd} 15.025n 0
+ 17.475n 0 17.525n {vdd} 19.975n {vdd} 20.025n 0
+ 22.475n 0 22.525n {vdd} 24.975n {vdd} 25.025n 0
+ 27.475n 0 27.525n {vdd} 39.975n {vdd} 40.025n 0
+ 42.475n 0 42.525n {vdd} 44.975n {vdd} 45.025n 0
+ 59.975n 0 60.025n {vdd} 62.475n {vdd} 62.525n 0
+ 64.975n 0 65.025n {vdd} 67.475n {vdd} 67.525n 0)
Vd d 0 PWL(0 {vdd}
+ 13.675n {vdd} 13.725n 0 16.175n 0 16.225n {vdd}
+ 30.975n {vdd} 31.025n 0 32.975n 0 33.025n {vdd}
+ 45.475n {vdd} 45.525n 0 53.175n 0 53.225n {vdd}
+ 62.975n {vdd} 63.025n 0)
Vrb rb 0 PWL(0 {vdd}
+ 7.975n {vdd} 8.025n 0 18.975n 0 19.025n {vdd}
+ 28.975n {vdd} 29.025n 0 35.975n 0 36.025n {vdd}
+ 46.975n {vdd} 47.025n 0 52.975n 0 53.025n {vdd}
+ 54.975n {vdd} 55.025n 0 56.475n 0 56.525n {vdd})

* device under test
Xdut q clk d rb vdd vss dotgen_ncdffr_1
Cq q 0 5f

* analysis
.tran 5p 68.5n 0 10p
.save v(clk) v(d) v(rb) v(q) v(xdut.reset) v(xdut.ckgb) v(xdut.m1) v(xdut.m2) v(xdut.s1)

.control
set wr_singlescale
set wr_vecnames
run
wrdata {waves} v(clk) v(d) v(rb) v(q) v(xdut.reset) v(xdut.ckgb) v(xdut.m1) v(xdut.m2) v(xdut.s1)
let rows = length(time)
print rows
.endc

.end
