Function of dotgen_gdlhq_1: transparency, hold, late D and the self-closing race
* Template: fill each {key}, with key one of models, section, netlist, vdd,
* temp, storage and gated (the storage node and ckg, as ngspice names them).
* GATE high 1-3 ns (D = 0 sets Q = 0), 5-15 ns (D rises at 7, falls at 10,
* rises at 12.5), 20-23 ns (opens on D = 0), 27-30 ns (opens on D = 1),
* 32-35 ns and 37-40 ns (D changes 0.6 ns before GATE falls), 42-45 ns and
* 47-50 ns (D falls, then rises, 1.25 ns before GATE falls, as in the capture
* bench, where the latch must close itself before GATE does).
* GATE low 15-20 ns and 23-27 ns, with D changes that Q must ignore.

* models
.lib {models} {section}
.include {netlist}
.temp {temp}
.param vdd = {vdd}
.param half = {vdd}/2

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* sources, ideal ramps of 50 ps
Vgate gate 0 PWL(0 0
+ 1.0n 0 1.05n {vdd} 3.0n {vdd} 3.05n 0
+ 5.0n 0 5.05n {vdd} 15.0n {vdd} 15.05n 0
+ 20.0n 0 20.05n {vdd} 23.0n {vdd} 23.05n 0
+ 27.0n 0 27.05n {vdd} 30.0n {vdd} 30.05n 0
+ 32.0n 0 32.05n {vdd} 35.0n {vdd} 35.05n 0
+ 37.0n 0 37.05n {vdd} 40.0n {vdd} 40.05n 0
+ 42.0n 0 42.05n {vdd} 45.0n {vdd} 45.05n 0
+ 47.0n 0 47.05n {vdd} 50.0n {vdd} 50.05n 0)
Vd d 0 PWL(0 0
+ 7.0n 0 7.05n {vdd} 10.0n {vdd} 10.05n 0 12.5n 0 12.55n {vdd}
+ 16.5n {vdd} 16.55n 0 17.5n 0 17.55n {vdd} 19.0n {vdd} 19.05n 0
+ 25.0n 0 25.05n {vdd}
+ 34.4n {vdd} 34.45n 0 39.4n 0 39.45n {vdd}
+ 43.75n {vdd} 43.8n 0 48.75n 0 48.8n {vdd})

* device under test
Xdut q d gate vdd vss dotgen_gdlhq_1
Cq q 0 5f

* analysis
.tran 5p 52n 0 5p

* Q after each event
.meas tran q_init find v(q) at=4.5n
.meas tran q_d_rise find v(q) at=9.5n
.meas tran q_d_fall find v(q) at=12n
.meas tran q_closed find v(q) at=14.9n
.meas tran q_hold_min min v(q) from=15.1n to=20n
.meas tran q_gate_fall find v(q) at=22.9n
.meas tran q_hold_max max v(q) from=23.1n to=27n
.meas tran q_gate_rise find v(q) at=29.9n
.meas tran q_late_fall find v(q) at=36.5n
.meas tran q_late_rise find v(q) at=41.5n
.meas tran q_open_fall find v(q) at=46.5n
.meas tran q_open_rise find v(q) at=51.5n

* delays at 50% of VDD
.meas tran d_to_q_rise trig v(d) val=half rise=1 td=6n targ v(q) val=half rise=1 td=6n
.meas tran d_to_q_fall trig v(d) val=half fall=1 td=9n targ v(q) val=half fall=1 td=9n
.meas tran gate_to_q_fall trig v(gate) val=half rise=1 td=19n targ v(q) val=half fall=1 td=19n
.meas tran gate_to_q_rise trig v(gate) val=half rise=1 td=26n targ v(q) val=half rise=1 td=26n

* storage node as ckg falls through 50%: four self-closings, then the late changes
.meas tran race_d_rise find v({storage}) when v({gated})=half fall=1 td=6n
.meas tran race_d_fall find v({storage}) when v({gated})=half fall=1 td=9n
.meas tran race_gate_fall find v({storage}) when v({gated})=half fall=1 td=19n
.meas tran race_gate_rise find v({storage}) when v({gated})=half fall=1 td=26n
.meas tran late_fall find v({storage}) when v({gated})=half fall=1 td=34n
.meas tran late_rise find v({storage}) when v({gated})=half fall=1 td=39n

* time from the storage node's 90% swing to ckg at 50%, self-closing only
.meas tran close_d_rise when v({gated})=half fall=1 td=6n
.meas tran close_d_fall when v({gated})=half fall=1 td=9n
.meas tran close_gate_fall when v({gated})=half fall=1 td=19n
.meas tran close_gate_rise when v({gated})=half fall=1 td=26n
.meas tran swung_d_rise when v({storage})='0.1*vdd' fall=1 td=6n
.meas tran swung_d_fall when v({storage})='0.9*vdd' rise=1 td=9n
.meas tran swung_gate_fall when v({storage})='0.9*vdd' rise=1 td=19n
.meas tran swung_gate_rise when v({storage})='0.1*vdd' fall=1 td=26n
.meas tran margin_d_rise param='close_d_rise - swung_d_rise'
.meas tran margin_d_fall param='close_d_fall - swung_d_fall'
.meas tran margin_gate_fall param='close_gate_fall - swung_gate_fall'
.meas tran margin_gate_rise param='close_gate_rise - swung_gate_rise'

* ckg at 50% before the middle of GATE's fall, after a change of D 1.25 ns
* before it; negative when GATE closes the latch before the latch does
.meas tran close_open_fall when v({gated})=half fall=1 td=43.75n
.meas tran close_open_rise when v({gated})=half fall=1 td=48.75n
.meas tran lead_open_fall param='45.025n - close_open_fall'
.meas tran lead_open_rise param='50.025n - close_open_rise'

.end
