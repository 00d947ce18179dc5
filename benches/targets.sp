Setup and clock-to-Q of dotgen_ncdff_1 beside sg13g2_dfrbp_1
* Template: dotgen.targets fills each {key}, with key one of models, section,
* buffer, kit, netlist, vdd, temp, maxstep, stop, clock, sources, buffers,
* flops, save and wave. The runner writes the sources, buffers and flops of
* each search. A search has a flop of its own, with its own CLK and D
* buffers. Its D changes in the low phase of CLK before each trial edge and
* changes back after it, so that the next edge restores the old Q.

* models
.lib {models} {section}
.include {buffer}
.include {kit}
.include {netlist}
.temp {temp}
.param vdd = {vdd}

* supplies
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* ideal ramps
{clock}
{sources}

* pin buffers
{buffers}

* flops, RESET_B of the kit flop tied high, Q loaded with 10 fF
{flops}

* analysis
* At a 1 ps step one run stopped at a corner of a D ramp with a timestep too
* small. Merging breakpoints closer than 10 fs avoids it.
.options method=gear minbreak=10f
.tran 10p {stop} 0 {maxstep}
.save {save}

* waveforms at the pins, one time column
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} {save}
let rows = length(time)
print rows
.endc

.end
