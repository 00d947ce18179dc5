# Benches

This folder holds six ngspice decks, and the study benches that signoff runs are written by the dotgen.study package (section Study benches). characterise.sp is the template of the Liberty characteriser, which the user guide describes in its section Timing views. `dotgen/bench.py` runs capture_hold and idle_charge on a netlist of dotgen_ncdff_1 at one corner and prints their figures. keeper_dc reads the circuit description of dotgen_ncdff_1 instead and needs no netlist. `dotgen/targets.py` runs targets.sp and targets_charge.sp, which set dotgen_ncdff_1 beside sg13g2_dfrbp_1, and judges the cell's targets.

    python3 -m dotgen.bench capture_hold build/extracted/dotgen_ncdff_1.spice
    python3 -m dotgen.bench idle_charge build/extracted/dotgen_ncdff_1.spice

Options: `--corner typ|slow|fs_cold` (typ is mos_tt, 1.20 V, 25 C; slow is mos_ss, 1.08 V, 125 C; fs_cold is mos_fs, 1.08 V, -40 C, where the keeper is strongest against the pull-up of `ckgb`), `--folder DIR` for the run folder (default build/benches/BENCH/), `--max-step 0.5p` for a second run at a finer time step. Each figure is printed as `name = value unit`, and the last line is `BENCH: pass` or `BENCH: FAIL: reason`, with exit code 0 or 1.

## Runner

Each deck is a template. The runner fills `{models}`, `{section}`, `{stdcells}`, `{netlist}`, `{vdd}`, `{temp}` and, if asked, `{maxstep}`. Other braces are ngspice expressions and stay as they are. The run folder gets the kit's .spiceinit with `set num_threads=1`, because ngspice sets its OpenMP threads there and not from OMP_NUM_THREADS. The netlist is copied as dut.spice. An M line that names a kit transistor becomes an X line, because the kit's transistors are subcircuits. The `.subckt dotgen_ncdff_1` must have the ports Q CLK D VDD VSS in that order.

A run fails on a missing netlist, kit file or ngspice, on a non-zero exit, on any ngspice error line (a failed `.meas` prints one), on a figure that is missing, printed twice, or not a finite number.

## capture_hold.sp

Design review R14. A 200 MHz clock with 50 ps ideal ramps, rising edges at 2.5 ns + 5 ns k, and Q loaded with 5 fF. D changes in the middle of the low phase. At edges 0 to 8, D is 0 1 1 1 1 0 0 0 0. So edge 0 captures a known 0, edge 1 captures a 1, edges 2 to 4 hold it, edge 5 captures a 0, and edges 6 to 8 hold it. In cycles 3 and 7, D pulses away from Q and back while CLK is high.

| figure | what |
|---|---|
| q_cycle0 to q_cycle8 | Q 0.2 ns before the next rising edge |
| q_pulse_high_min | lowest Q through cycle 3, while Q holds 1 |
| q_pulse_low_max | highest Q through cycle 7, while Q holds 0 |

Each sampled Q must be within 10% of VDD of its rail. tests/build/test_capture_hold.py runs the deck on the extracted netlist and on the schematic. It also checks that a netlist with two inverters in the flop's place fails, and that an ngspice error fails. A run takes about 3 s.

## idle_charge.sp

A first look at the idle charge, not a gate. dotgen_ncdff_1 and sg13g2_dfrbp_1 are driven alike, each holding D = Q = 0 (d0) and D = Q = 1 (d1). So there are four flops. RESET_B of the kit flop is tied to its VDD, and each Q has 5 fF. CLK and D come from ideal ramps, through sg13g2_buf_2 on supplies of their own. Each CLK buffer has its own supply, and each flop has its own VDD. The clock runs at 200 MHz, and the figures are averaged over 8 cycles, from 21.25 ns to 61.25 ns, after 4 cycles of settling.

| figure | what |
|---|---|
| vdd_charge_CELL | charge from the flop's VDD per cycle |
| clk_pin_charge_CELL | positive part of the current into the CLK pin, through a 0 V source, per cycle |
| clk_buffer_charge_CELL | charge from the supply of the CLK buffer per cycle, with the buffer's own charge |
| vdd_current_low_CELL, vdd_current_high_CELL | VDD current with CLK held low, and then high, for 35 ns after the 13 clock cycles |
| q_CELL | Q at the end, which must still equal D |
| gate_charge_area_KIND | gate charge per um2 from 0 to VDD, of a 10 um wide device, L 0.13 um |
| gate_charge_area_long_KIND | the same at L 10 um, the area alone |

The deck uses Gear integration. With trapezoidal integration the currents ring from step to step, and the positive part of the CLK pin current read 8 times too high. The idle VDD charge of the gated cell is about a hundredth of a fC per cycle. It is the difference of about 0.46 fC that each CLK edge couples into VDD and takes back. So reltol is 1e-4 and trtol is 1. With ngspice's default tolerances and a 20 ps step, this figure came out negative. Run once with `--max-step 0.5p` to see how far the figures move. On the extracted netlist of the cell as now drawn, `python3 -m dotgen.bench idle_charge build/extracted/dotgen_ncdff_1.spice` gave a VDD charge of 0.0113 fC (D = Q = 0) and 0.0135 fC (D = Q = 1) per cycle for dotgen_ncdff_1, and the same command with `--max-step 0.5p` gave 0.0152 fC and 0.0165 fC. So the default step reads this figure 18% to 26% low, and the second run is the check that it is right to well within a factor of 2. The CLK pin charges (2.00 fC and 4.96 fC) and sg13g2_dfrbp_1's VDD charges (16.5 fC and 16.6 fC) moved by 0.3% or less.

The runner adds the hand checks for dotgen_ncdff_1:

- `clk_pin_hand_ncdff`: the area of the gates on CLK times the gate charge per area at L 0.13 um, plus the netlist's wiring capacitance on CLK times VDD. Both are read from the netlist. The CLK pin charge must be within 40% of this figure, which catches a factor of 2 either way or a wrong sign. `clk_pin_hand_long_ncdff` uses the long-channel charge per area instead. It leaves out the overlap charge of a short gate, so it reads low. The reference devices are schematic devices (pre_layout=1), while an extracted netlist's devices have pre_layout=0 and a little less gate charge.
- `vdd_leakage_hand_ncdff`: the mean of the VDD currents with CLK held low and held high, times the period. The clock stops before they are measured, because the long keeper NMOS lets `ckgb` settle for several ns after each CLK edge, and its gate on VDD draws current while it does. It is printed with its ratio to the VDD charge, and it is not a pass mark. The rest of the charge is the coupling through the CLK PMOS. The rising edge lifts its floating drain above VDD, and part of that charge leaks to VSS before CLK falls. That part depends exponentially on the lift, so no hand figure fixes it to within a factor of 2. The second run with a finer step checks this figure instead.

A run takes about 35 s, and about 10 minutes with `--max-step 0.5p`.

## keeper_dc.sp

A DC probe of the keeper ratio of `ckgb`, after the architecture (NC2MOS gating). The deck holds its own copy of `ckgb` at VDD/2 with a voltage source in each of four small circuits and reads the source currents at the operating point.

| figure | circuit | gates |
|---|---|---|
| pullup_current | MP_ck in series with MP_cmp, from VDD | CLK and compb at 0 V |
| keeper_nmos_current | MN_k in series with the long MN_kl, to VSS | ckg and MN_kl at VDD |
| clk_nmos_current | MN_ck, to VSS | CLK at VDD |
| keeper_pmos_current | MP_k in series with MP_kl, from VDD | ckg and MP_kl at 0 V |

The runner fills `{w_DEVICE}` and `{l_DEVICE}` in um for these seven devices from the circuit description. It fails if one of them has another kind, gate or channel, or if any other device has its channel on `ckgb`, `pu`, `kn` or `kp`, because the deck would then measure a circuit the cell does not have. Each current must come out positive in the direction its path drives `ckgb`. The runner prints `pullup_keeper_ratio` (pull-up over keeper NMOS) and `clk_keeper_ratio` (CLK NMOS over keeper PMOS), and each must be at least 2.

    python3 -m dotgen.bench keeper_dc --sweep
    python3 -m dotgen.bench keeper_dc --process fs --temp -40 --vdd 1.08

The sweep runs every process (tt, ss, ff, sf, fs) at -40 C and 125 C and at 1.08 V and 1.32 V, 20 points in about 5 s, each in its own folder under build/benches/keeper_dc/ (or under `--folder`). It prints a table of the points, then `worst_pullup_keeper_ratio` and `worst_clk_keeper_ratio` with the point of each, then `keeper_dc: pass` or `keeper_dc: FAIL: reason`. A single point takes its process, temperature and VDD from `--corner` (default typ) unless `--process`, `--temp` or `--vdd` is given. The devices are nominal. The limit of 2 must hold with mismatch too, which this probe does not cover, so a ratio only a little above 2 here is not yet a pass of the keeper bench.

On the circuit as now described (MP_ck 0.45 um and MP_cmp 0.75 um in the pull-up, MN_kl 2.5 um long), `python3 -m dotgen.bench keeper_dc --sweep` gave a least `pullup_keeper_ratio` of 2.48 at fs, -40 C and 1.08 V, and a least `clk_keeper_ratio` of 3.371 at sf, -40 C and 1.08 V. With MN_kl at L 1 um, the pull-up ratio at fs, -40 C and 1.08 V falls below 2. tests/build/test_keeper_dc.py checks both, and that an ngspice error, a missing current and a current of the wrong sign fail.

## targets.sp and targets_charge.sp

`dotgen/targets.py` measures dotgen_ncdff_1 beside sg13g2_dfrbp_1 in one testbench and judges each target of the cell against the kit flop. Give it a netlist of dotgen_ncdff_1, either the extracted one or the CDL of the circuit description (build/cdl/dotgen_ncdff_1.cdl, which `python3 -m dotgen build` writes) for a pre-layout run.

    python3 -m dotgen.targets build/extracted/dotgen_ncdff_1.spice
    python3 -m dotgen.targets build/extracted/dotgen_ncdff_1.spice --corner slow

Options: `--corner typ|slow` (default typ), `--kit-netlist` and `--buffer-netlist` for the netlists of sg13g2_dfrbp_1 and sg13g2_buf_2 (default build/extracted/, which `signoff extract signoff/dotgen.toml sg13g2_dfrbp_1 sg13g2_buf_2` writes), `--max-step 1p` for a second run at a finer step, and `--folder DIR` for the run folder (default build/benches/targets/).

Every flop has its own sg13g2_buf_2 on CLK and on D, driven from ideal 50 ps ramps, and the buffers have a supply apart from the flops' VDD. Q is loaded with 10 fF, and RESET_B of the kit flop is tied to its VDD. Times are taken at 50% of VDD at the cell's pins.

| target | figure | limit |
|---|---|---|
| setup_d_rise, setup_d_fall | least setup of a rising and of a falling D | at most 2 x sg13g2_dfrbp_1's |
| clock_to_q_rise, clock_to_q_fall | CLK to Q at the longest offset, for a rising and a falling Q | at most 1.5 x sg13g2_dfrbp_1's |
| idle_vdd_charge | VDD charge per cycle with D held equal to Q, the greater of D = 0 and D = 1 | at most 2 fC |
| idle_vdd_clk_charge | VDD charge plus the charge into the CLK pin per cycle, the greater of D = 0 and D = 1 | at most 0.1 x sg13g2_dfrbp_1's |
| toggle_vdd_charge | VDD charge per cycle with D, and so Q, toggling every cycle | at most 1 x sg13g2_dfrbp_1's |

The tool prints each figure as `name = value unit`, with names ending in `_ncdff` or `_dfrbp`, then `cpu_time` (the CPU seconds of its ngspice runs) and a table of the two cells with the ratio, the limit and `met` or `missed` for each target. The last line is `targets: pass` (exit code 0) or `targets: missed: ROW, ROW` (exit code 1). A failed or garbled simulation, a Q that is wrong in a charge run, or a setup search that never brackets ends the run with `targets: FAIL: reason` (exit code 2).

### Setup and clock-to-Q

The runner fills targets.sp with one flop for each search, that is for each cell and each direction of D. The clock has a period of 6 ns and a high phase of 2.5 ns. Two edges set the state, and each trial then takes two cycles. D changes to its new value at the trial's offset before the trial edge, in the low phase of CLK, and changes back 0.3 ns after CLK falls, so that the next edge restores the old Q. Every trial therefore starts with Q equal to the old D and the gating asleep, so the gating must wake. A trial whose edge finds Q away from its old value fails the run, because its restore failed. ngspice writes the pin waveforms with `wrdata`, and the runner reads the crossings from them.

A trial passes when Q crosses 50% before the next edge, stays there, and has a clock-to-Q at most 10% above that of the longest offset. This is the characteriser's criterion, and it is used for both cells. The search first tries 16 offsets, from 3000 ps down to 0 ps, in successive cycles of one transient. The first failure from the long side and the pass before it form the bracket. A search whose longest offset fails, or whose shortest offset passes, never brackets and fails the run. Each bracket is then halved, with one transient a step for every search still open, until it is narrower than 2 ps or 3% of its passing offset. A bracket still wider after five steps fails the run. The setup printed is the offset at the pins of the passing end, and the clock-to-Q printed is that of the 3000 ps offset.

### Charges

targets_charge.sp runs each cell three times at 200 MHz: holding D = Q = 0, holding D = Q = 1, and with D changing in the middle of every high phase, so that Q toggles at every edge. Each flop has its own VDD and its own CLK pin sensor. The CLK pin charge is the current into the pin integrated while it flows into the pin, without the buffer's own charge. Charges are averaged over 8 cycles, from 21.25 ns to 61.25 ns, after 4 cycles of settling. The deck uses Gear integration with reltol 1e-4 and trtol 1, for the reasons given under idle_charge.sp. The run fails unless each idle Q holds its D at the end and the toggling Q holds the D of the edge before at each of 8 edges.

### Time step and run time

The timing deck runs at a 5 ps maximum step and the charge deck at 20 ps. At 1 ps, the 16-offset scan takes about 4 times as long. On the CDL of the circuit description at typ, `python3 -m dotgen.targets build/cdl/dotgen_ncdff_1.cdl --max-step 1p` gave the same four setups as the default step to within 0.2 ps, every clock-to-Q within 0.6 ps, the charges into VDD and the CLK pin within 0.2%, and the idle VDD charge of dotgen_ncdff_1 3% higher (0.0382 fC against 0.0370 fC). It took 1000 CPU seconds. At the default steps, each of the runs in the table below took 209 to 215 CPU seconds (the `cpu_time` line), with three runs at once on the machine, and about half of it went to the 16-offset scan.

tests/build/test_targets.py repeats the setup search of dotgen_ncdff_1 on the extracted netlist at typ, once at the default step and once at `--max-step 1p`. Each setup must agree within 5% or 5 ps, and each clock-to-Q within 2%. A factor of 2, or a search on the wrong D edge (the two setups of the drawn cell differ by about 10%), falls outside that. On the cell as now drawn, the two runs gave setups of 874.7 ps and 874.7 ps (D rise) and 969.5 ps and 969.4 ps (D fall), and clock-to-Q of 524.2 ps and 524.0 ps (Q rise) and 612.1 ps and 611.9 ps (Q fall). The test also checks that a netlist with two inverters in the flop's place fails, because its Q has left the old value before the first trial edge. The two tests take about 470 CPU seconds, and the two runs of the first one are made at once.

### Figures before layout

On the CDL of the circuit description, `python3 -m dotgen.targets build/cdl/dotgen_ncdff_1.cdl --corner typ` and the same with `--corner slow` gave the figures below. There is no wiring in them, so the drawn cell will be slower and take more charge.

| target | typ, dotgen_ncdff_1 | typ, sg13g2_dfrbp_1 | typ, ratio | slow, dotgen_ncdff_1 | slow, sg13g2_dfrbp_1 | slow, ratio |
|---|---|---|---|---|---|---|
| setup_d_rise (ps) | 243.2 | 164.4 | 1.48 | 383.6 | 275.7 | 1.39 |
| setup_d_fall (ps) | 245.5 | 146.8 | 1.67 | 377.6 | 249.1 | 1.52 |
| clock_to_q_rise (ps) | 256.0 | 191.8 | 1.33 | 418.0 | 306.1 | 1.37 |
| clock_to_q_fall (ps) | 264.4 | 187.3 | 1.41 | 430.2 | 305.3 | 1.41 |
| idle_vdd_charge (fC) | 0.0370 | 18.40 | 0.0020 | 0.0478 | 16.45 | 0.0029 |
| idle_vdd_clk_charge (fC) | 1.572 | 22.77 | 0.069 | 1.364 | 20.28 | 0.067 |
| toggle_vdd_charge (fC) | 46.41 | 52.24 | 0.89 | 41.04 | 46.87 | 0.88 |

Note that the setup of sg13g2_dfrbp_1 by this criterion (164 ps and 147 ps at typ) is longer than the kit's Liberty gives at its least slews (112 ps and 115 ps), so the Liberty is not a reference for these figures.

## Liberty checks

tests/build/test_liberty_checks.py compares the figures of the built Liberty that signoff does not simulate again with a second simulation or a hand calculation of its own. It reads build/lib/ and build/extracted/dotgen_ncdff_1.spice, fills its decks from tests/cases/characterise/checks.sp and writes each run under build/checks/CORNER/. Every flop in a deck has its own VDD and D sources, the ramps are straight, and each figure is taken at the first index point (0.0186 ns slews, and 0.0234 pF on Q where a load applies). Set DOTGEN_LIB to read the Liberty from another folder.

    PDK_ROOT=/opt/pdk python3 -m pytest -q -s -rxX tests/build/test_liberty_checks.py

The setup and hold checks sweep D around the Liberty value in 5 ps steps, with a flop of its own for each offset on one clock, and find the least offset from which every longer one passes. A trial passes by the characteriser's criterion, so Q must settle with a clock-to-Q at most 10% above that of an 800 ps offset. The Liberty value may lie 10 ps below and 20 ps above the sweep's, which leaves room for the characteriser's bracket of up to 3% and for the steps of both runs. The setups of the two D edges differ by 29 ps and the holds by 84 ps, so a swapped edge falls outside.

The energy run clocks seven flops at a 10 ns period, longer than the characteriser's 4.06 ns, and measures eight cycles after two cycles of settling. Two flops are idle (D = Q = 0 and D = Q = 1). In the toggling flop, D changes 2.5 ns after every rising edge, so Q toggles at every edge and the gating wakes at every falling edge. In each of four pulse flops, D leaves Q 1.5 ns after a CLK edge and comes back 1.75 ns later, in every high phase or in every low phase, with Q = 0 or Q = 1. Each window starts half a ramp before its edge, as in the characteriser, and is predicted by the table value plus the Liberty's leakage of its state over the window. An energy must agree within 10% of its table value (of the larger of rise and fall in the equal states). That catches a factor of 2 and a swapped edge, because the equal state's rise and fall have opposite signs and the two D edges of one state differ by 30% to 130%. Each test prints how far the other edge and the other states would lie. The simulator integrates each supply current in a 1 fF capacitor, because integrating the written current afterwards read the idle cycle 30% low at a 5 ps step.

On the Liberty that `python3 -m dotgen.characterise` wrote for the drawn cell, the command above gave the results below (56 passed, 5 listed misses). The file simulates 896 flop-ns, and its ngspice runs took 218 CPU seconds, 178 of them in the energy run. The energy runs and sweeps are made at typ only.

| check | compared with | tolerance | result at typ | result at slow |
|---|---|---|---|---|
| setup, D rise and D fall | least passing offset of the sweep | Liberty 10 ps below to 20 ps above | 496.7 and 468.0 ps against 485 and 455 ps | not run |
| hold, D rise and D fall | least passing offset of the sweep | Liberty 10 ps below to 20 ps above | -46.8 and 37.8 ps against -50 and 40 ps | not run |
| CLK rise and fall when `!D&!Q` | idle flop with D = Q = 0, each half period | 10% | -0.001478 and 0.0015091 pJ against -0.0014875 and 0.0015024 pJ | not run |
| CLK rise and fall when `D&Q` | idle flop with D = Q = 1, each half period | 10% | -0.0010048 and 0.0010353 pJ against -0.0010206 and 0.0010339 pJ | not run |
| idle cycle, rise and fall with 10 ns of leakage | both idle flops | 30% of the measured energy | 3.111e-05 and 3.055e-05 pJ against 1.496e-05 and 1.336e-05 pJ (listed miss) | not run |
| Q rise and fall arc, with the load's energy C VDD squared on a rise | toggling flop, from the CLK edge to the D change | 10% | 0.072672 and 0.046297 pJ against 0.072639 and 0.04626 pJ | not run |
| CLK fall when `!D&Q` and when `D&!Q` | toggling flop, wake-up of D = 0 and of D = 1 | 10% | 0.029186 pJ (D = 0) and 0.033212 pJ (D = 1), each within 1% of its own table | not run |
| whole cycle of the toggling flop | sum of its windows | 5% | 0.10646 pJ against 0.1042 pJ | not run |
| D rise and fall when `CLK&!Q`, `CLK&Q`, `!CLK&!Q` and `!CLK&Q` | pulse flops, 1.75 ns after each D edge | 10% | all eight from -0.9% to +3.7% | not run |
| CLK fall after a D pulse in the high phase, against the equal state | pulse flops with CLK high | 10% | +7.2% (D = Q = 0) and +12.5% (D = Q = 1, listed miss) | not run |
| CLK rise after a D pulse in the low phase, against the equal state | pulse flops with CLK low | 10% | 0.021051 and 0.020014 pJ against -0.0014875 and -0.0010206 pJ (listed misses) | not run |
| CLK rise and fall capacitance | charge into the CLK pin of the idle flops over each half period | 10% | 1.5824 fF against 1.5829 and 1.5812 fF | not run |
| CLK capacitance by hand | gate area times the gate charge per area of a reference device, plus the wiring | 40% | 1.604 fF against 1.5829 and 1.5812 fF | 1.562 fF against 1.5369 and 1.5379 fF |
| leakage of the eight states | operating point with a `.nodeset` of each state | 10% | -1.4% to -2.9% | -0.1% to -0.7% |

The listed misses are pytest xfails, and each names its measured values. The rise and fall of the idle states each agree within 1.5%, but an idle cycle is a small difference of the two, so it misses by about 1.6e-05 pJ, about 1% of either edge. The wake-up of D = 1 takes 14% more than that of D = 0, so each has a state of its own. A D pulse in the low phase wakes the gating, and the keeper holds `ckgb` high until the next CLK rise puts the gating to sleep. No table holds the energy of that rise, so the Liberty gives such a pulse about 0.022 pJ too little. A D pulse in the high phase discharges the floating node `pu`, and the following CLK fall charges it again for about 0.0001 pJ.

## Study benches

The study benches are decks that signoff runs as [[bench]] entries of signoff/dotgen.toml, on the netlists that it extracts, at both corners of the locked limits. `python3 -m dotgen.study decks` writes them into build/study/ for every drawn cell of cells.toml, so a cell drawn later is covered without a new row. `make` runs it after the characteriser, because the capture deck reads the Liberty. After each deck, signoff runs its post script, `python3 -m dotgen.study post BENCH`, which reads what the deck wrote into the run folder and prints the figures that the locked rows name. The keeper bench is a command of its own. To run one bench while you work on it, use

    signoff sim signoff/dotgen.toml capture --corner typ

which prints the figures and leaves the run under build/signoff/dotgen.sim.capture/.

Each cell in a deck has its own VDD. CLK and D come from ideal 50 ps ramps through an sg13g2_buf_2 on a supply of their own, so the edge at the cell is a real buffer's and the charge taken by the pins is apart from the cell's VDD. Q drives the input of an sg13g2_inv_1 and 5 fF. The deck sees only `.param vdd` of its corner, so a value that differs between corners is chosen by VDD (`corner_param` in dotgen/study/__init__.py). Any other VDD gives -1, which no time may be, and the run fails.

### capture

24 cycles at 200 MHz with a 50% duty clock. D is held across edges (the gating asleep), changed in the low phase before an edge (the gating awake), changed in the high phase (the gating wakes when CLK falls), and twice changed in the high phase before a low phase as short as the Liberty's low min_pulse_width at its first slew index (354.9 ps at typ and 570.5 ps at slow). The first edge only sets the state, because at slow the operating point leaves Q at 0.475 V. The post script reads the pin waveforms, takes the expected value from D at each rising CLK edge (D must be within 10% of a rail there), and counts an error wherever Q is not within 10% of VDD of that rail from 1.25 ns after the edge to the next edge. It prints `errors`, the count for each cell, and the short low phase measured at the CLK pin beside the Liberty's. The run fails if that phase is more than 5 ps away. The CLK buffer's rising delay is 4.3 ps (typ) and 5.1 ps (slow) shorter than its falling delay, and the ideal ramp is corrected by that much.

### glitch

D pulses away from Q and back, in the high phase after a rising edge, with widths of 50 ps, 150 ps and 400 ps at the buffer's input, starting 0.25 ns, 1.1 ns and 1.9 ns after the edge. The nine pulses come first with Q = 0 and then with Q = 1, each in its own cycle, and each set ends with a real change, which must be captured. The post script prints `false_captures`, the edges after a glitch at which Q leaves its value, and the least swing of each width at the D pin. A missed real change fails the run, because the bench then cannot show a false capture. Note that sg13g2_buf_2 lets only part of a 50 ps pulse through (12% of VDD at typ and 3% at slow), so that width tests a runt pulse.

### keeper

`python3 -m dotgen.study.keeper` measures the keeper ratio of every drawn cell with a keeper, over the processes tt, ss, ff, sf and fs, at -40 C and 125 C, and at 1.08 V and 1.32 V. Each of the 20 points is one ngspice run with the kit's mismatch sections (mos_tt_mismatch and so on) and a fixed seed, the point's number. Each run holds `ckgb` at VDD/2 in four small circuits, as keeper_dc.sp does, in one copy without mismatch and 100 copies with it. The paths are found from the circuit description's nets, so the reset cell's three-device stack is measured too, and a topology that the bench does not know fails. Before it runs, the bench checks that the extracted netlist that signoff gives it holds the same devices on `ckgb`, `pu`, `kn` and `kp`. It prints `least_ratio`, the least of the pull-up over the keeper NMOS and of the CLK NMOS over the keeper PMOS, with the point of each, and the least ratio without mismatch.

### power

One flop for each activity, for every drawn cell and for sg13g2_dfrbp_1 and sg13g2_dfrbpq_1: activity 0 with D = 0 and with D = 1, then 1/8, 1/4, 1/2 and 1. Activity is the average number of transitions of D in a clock cycle, with D periodic (New Clock-Gating Techniques for Low-Power Flip-flops, section 4), and D changes in the middle of the high phase. The clock runs at 200 MHz with a 50% duty, and the figures are averaged over the 16 cycles from 21.25 ns to 101.25 ns, after 4 cycles of settling, which hold a whole period of D at 1/8. Each flop has its own VDD and its own CLK and D buffers, and a 0 V source between the CLK buffer and the pin, whose current is integrated only while it flows into the pin. The deck measures per flop the charge from VDD and into the CLK pin per cycle, the peak VDD current in the window, and Q 0.2 ns before every edge, which must hold the D of the edge before within 10% of VDD. It uses Gear integration with reltol 1e-4 and trtol 1, for the reasons given under idle_charge.sp, at a 100 ps largest step.

| figure | what |
|---|---|
| idle_vdd_charge_fc | worst gated cell and D, charge per idle cycle from VDD, fC |
| idle_charge_ratio | worst gated cell and D, VDD plus CLK pin charge per idle cycle over sg13g2_dfrbp_1's with the same D |
| peak_current_ratio | worst gated cell, peak VDD current over sg13g2_dfrbp_1's at activity 0 (each D) and at activity 1 |
| missed_captures | wrong or missed captures, every flop and edge |
| alpha_lim | least over gated cells of the activity at which the cell's line of VDD plus CLK pin charge meets sg13g2_dfrbp_1's, fitted by least squares over the five activities, activity 0 taken as the mean of its two D values |

alpha_lim is 0 when the gated cell takes no less charge than the kit flop at activity 0, and the run fails when its line is below the kit flop's and never meets it. The paper's idle saving of 74% and break-even activities of 0.36 and 0.17 are printed beside the figures as context and are never pass marks. The deck also prints the gate charge per area of two 10 um reference devices driven by the same clock, for the hand check below.

The time step was chosen against a run at 2 ps. At 100 ps every charge and every peak current of the kit flops, and the gated cell's CLK pin charge and idle peak current, lie within 0.3% (2.7% for the idle peak) of the 2 ps run, and the run takes about 250 CPU seconds a corner against 1240 at 2 ps. The idle VDD charge of dotgen_ncdff_1 reads high at 100 ps (0.0196 and 0.0186 fC at typ, against 0.0153 and 0.0128 fC at 2 ps, for D = 0 and D = 1), within a factor of 2 and a hundred times below the row's 2 fC. With trtol 7 the run took half the time, but that figure came out negative and the pin charge 16% high.

The tests in tests/study compare the figures of the power and keeper benches, which signoff does not simulate a second way, with a hand calculation or a second run, from the folders of the last `signoff run` (test_power_checks.py and test_keeper_check.py):

| check | compared with | tolerance |
|---|---|---|
| idle CLK pin charge of each gated cell | C V of its CLK gates (gate area times the reference devices' charge per area) and of its CLK wiring, from the extracted netlist | 40% |
| alpha_lim | the two-point formula from the idle and full-activity charges | 10% |
| sg13g2_dfrbp_1's charges and peak currents at typ | a deck of the kit flop alone at a 10 ps largest step | 2% for charges, 3% for peaks |
| keeper bench, least ratios without mismatch | keeper_dc.sp over the same 20 points, as `python3 -m dotgen.bench keeper_dc --sweep` runs it | 1% |

### paper_setup_hold

The two-flop circuit of New Clock-Gating Techniques for Low-Power Flip-flops, section 4 (Figure 11), for every drawn flop and for sg13g2_dfrbp_1. Flop 1's D comes from an ideal source through an sg13g2_buf_2 and changes a quarter period after an edge. Its Q drives two sg13g2_inv_1 in series, the logic, whose output is D2 of flop 2. CK1 and CK2 come through buffers of their own, and CK2's ideal source is delayed by the skew. Each search has its own pair of flops, so that all of them advance together in one transient an iteration. The deck first runs at a long period (1.4 ns at typ, 2.2 ns at slow) to measure the path delay from CK1 to D2 and the clock-to-Q of flop 2, and sets each bracket from them. Its .control block then bisects every bracket at once with alterparam, reset and tran, until every bracket is narrower than 2 ps or 3% of its value, for at most ten runs. A trial passes when flop 2 stores the right value with a clock-to-Q at most 10% above its long-period value, the characteriser's criterion (design review R13). The run fails when a long-period trial fails, a search never brackets or is still open after the last step, flop 2 does not hold the expected value at an earlier edge, or a trial edge lands more than 5 ps from where its parameter puts it.

| search | how | figure |
|---|---|---|
| setup | skew 0, the high phase 0.65 times the path delay, so D2 changes in flop 2's low phase (design review S2), and the period bisected down to its least | the time from the D2 edge to the CK2 edge at the least period |
| 50% duty setup | as setup, with a 50% duty clock | printed beside it, not judged |
| hold | a long period, and the skew bisected up to its largest passing value | the time from the CK2 edge to the D2 edge at that skew |

In the setup searches, flop 2 holds its value at the launch edge, so its gating is asleep when D2 changes and must wake, the state of the characteriser's main setup search. If flop 2 toggled at the launch edge, its Q would still differ from D2 when the short high phase ends, the gating would wake at the clock fall, and the bench would measure the setup of the gating already awake, 347 and 398 ps at typ against the Liberty's 497 and 467 ps (design review T8). In the hold searches flop 2 toggles every cycle, so each late D2 change meets the gating awake, the state that gives the positive hold (design review R9).

The post script compares each setup and hold of a drawn cell with its Liberty at that corner, interpolated bilinearly at the slews measured at D2 and CK2 in the run. It prints `disagreement`, the worst over cells, D edges and both constraints of the difference over the larger of 10% of the table value and 10 ps, and `setup_ratio`, the worst cell and edge of its setup over sg13g2_dfrbp_1's in the same run. The kit flop's own results lie 3.7 to 4.6 tolerances from the kit's Liberty (160.8 and 155.7 ps at typ, against 111.7 and 113.7 ps), because the kit's Liberty uses another pass criterion, so they are printed and not judged. The deck runs at a 10 ps largest step. Against a whole run at 2 ps, every setup and hold moved by 2.5 ps or less and every slew by 1.3 ps. A run takes about 300 CPU seconds at typ and 370 at slow.

### Planted fault comp_pmos_short

tests/faults/comp_pmos_short.patch joins the net `pu` to `ckgb` in the circuit description of dotgen_ncdff_1, which shorts the source and drain of MP_cmp, the PMOS that `compb` drives in the pull-up of `ckgb`. The CLK PMOS is then alone in the pull-up, so the cell is an ungated flop. signoff applies the patch to a copy of the project, runs `make cell CELL=dotgen_ncdff_1`, which regenerates the layout and the CDL from the description, and runs one row in each of two entries of signoff/dotgen.toml.

| entry | row | result of `signoff run signoff/dotgen.toml --only faults` |
|---|---|---|
| comp_pmos_short_idle_charge | idle_vdd_charge | caught, 41.7 fC at typ and 38.0 fC at slow against at most 2 |
| comp_pmos_short_glitch | glitch_false_captures | missed, 0 false captures at both corners |

The glitch entry is kept as the specification gives it, and its miss is on the pending list. The faulty cell still captures every value right, so a glitch in the high phase cannot reach its latches, as the architecture's section Planted faults predicts.
