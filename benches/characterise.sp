Liberty characterisation runs of one cell
* Template: dotgen.characterise fills each {key}, with key one of models,
* section, netlist, temp, vdd, maxstep, stop, instances, save and wave. Each
* instance has its own supply, clock or gate ramp, D ramp, RESET_B ramp for a
* reset cell, and Q load, so that its supply and pin currents can be read apart.

* models
.lib {models} {section}
.include {netlist}
.temp {temp}
.param vdd = {vdd}

* instances with their supplies, ramps and loads
{instances}

* analysis
* Breakpoints closer than 10 fs are merged, as in the targets deck, to avoid a
* timestep too small at the corner of a ramp.
.options method=gear minbreak=10f
.tran 10p {stop} 0 {maxstep}
.save {save}

* waveforms, one time column
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} {save}
let rows = length(time)
print rows
.endc

.end
