Second simulations of dotgen_ncdff_1 against its Liberty
* Template: tests/build/test_liberty_checks.py fills each {key}, with key one
* of models, section, netlist, temp, vdd, sources, instances and analysis.
* Every flop has its own VDD source, so that its supply charge reads apart.

* models
.lib {models} {section}
.include {netlist}
.temp {temp}
.param vdd = {vdd}

* sources
{sources}

* devices under test
{instances}

* analysis
* Gear and tight tolerances, because the idle VDD charge is a small difference
* of the charges that each CLK edge couples into VDD and takes back.
.options method=gear reltol=1e-4 trtol=1 minbreak=10f
{analysis}

.end
