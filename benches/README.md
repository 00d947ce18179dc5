# Benches

This folder holds three ngspice decks, and the study benches that signoff runs are written by the dotgen.study package (section Study benches). characterise.sp is the template of the Liberty characteriser, which the user guide describes in its section Timing views. `dotgen/bench.py` runs capture_hold on a netlist of dotgen_ncdff_1 at one corner and prints its figures. keeper_dc reads the circuit description of dotgen_ncdff_1 instead and needs no netlist. `dotgen/targets.py` judges the cell's targets from the figures of the study benches (section Targets).

    python3 -m dotgen.bench capture_hold build/extracted/dotgen_ncdff_1.spice

Options: `--corner typ|slow|fs_cold` (typ is mos_tt, 1.20 V, 25 C; slow is mos_ss, 1.08 V, 125 C; fs_cold is mos_fs, 1.08 V, -40 C, where the keeper is strongest against the pull-up of `ckgb`), `--folder DIR` for the run folder (default build/benches/BENCH/), `--max-step 0.5p` for a second run at a finer time step. Each figure is printed as `name = value unit`, and the last line is `BENCH: pass` or `BENCH: FAIL: reason`, with exit code 0 or 1.

## Runner

Every ngspice run of the project, in the characteriser, these benches, the study benches and the tests, goes through `dotgen/ngspice.py`. It writes the deck and the kit's .spiceinit with `set num_threads=1` and `set rndseed=1` into the run folder, because ngspice sets its OpenMP threads there and not from OMP_NUM_THREADS, and it runs `ngspice -b` there with OMP_NUM_THREADS=1. It fails on a missing ngspice or kit file, on a non-zero exit and on any error line of the log (a failed `.meas` prints one), and it reads the row count that a deck prints as `rows = N` after `wrdata`. It returns the log with the CPU and wall seconds of the run.

Each deck of this folder is a template. The runner fills `{models}`, `{section}`, `{stdcells}`, `{netlist}`, `{vdd}`, `{temp}` and, if asked, `{maxstep}`. Other braces are ngspice expressions and stay as they are. The netlist is copied as dut.spice. An M line that names a kit transistor becomes an X line, because the kit's transistors are subcircuits. The `.subckt dotgen_ncdff_1` must have the ports Q CLK D VDD VSS in that order. A run also fails on a figure that is missing, printed twice, or not a finite number.

## capture_hold.sp

Design review R14. A 200 MHz clock with 50 ps ideal ramps, rising edges at 2.5 ns + 5 ns k, and Q loaded with 5 fF. D changes in the middle of the low phase. At edges 0 to 8, D is 0 1 1 1 1 0 0 0 0. So edge 0 captures a known 0, edge 1 captures a 1, edges 2 to 4 hold it, edge 5 captures a 0, and edges 6 to 8 hold it. In cycles 3 and 7, D pulses away from Q and back while CLK is high.

| figure | what |
|---|---|
| q_cycle0 to q_cycle8 | Q 0.2 ns before the next rising edge |
| q_pulse_high_min | lowest Q through cycle 3, while Q holds 1 |
| q_pulse_low_max | highest Q through cycle 7, while Q holds 0 |

Each sampled Q must be within 10% of VDD of its rail. tests/build/test_capture_hold.py runs the deck on the extracted netlist and on the schematic. It also checks that a netlist with two inverters in the flop's place fails, and that an ngspice error fails. In the CI run of commit c35e262, the three slowest tests of this deck took 2.0 to 2.3 s each.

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

The sweep runs every process (tt, ss, ff, sf, fs) at -40 C and 125 C and at 1.08 V and 1.32 V, 20 points in about 6 s (5.6 s for tests/build/test_keeper_dc.py::test_sweep_passes in the CI run of commit c35e262), each in its own folder under build/benches/keeper_dc/ (or under `--folder`). It prints a table of the points, then `worst_pullup_keeper_ratio` and `worst_clk_keeper_ratio` with the point of each, then `keeper_dc: pass` or `keeper_dc: FAIL: reason`. A single point takes its process, temperature and VDD from `--corner` (default typ) unless `--process`, `--temp` or `--vdd` is given. The devices are nominal. The limit of 2 must hold with mismatch too, which this probe does not cover, so a ratio only a little above 2 here is not yet a pass of the keeper bench.

On the circuit as now described (MP_ck 0.45 um and MP_cmp 0.75 um in the pull-up, MN_kl 2.5 um long), the keeper bench's copy without mismatch, which holds the same circuits at the same 20 points, gave a least `pullup_keeper_ratio` of 2.480 at fs, -40 C and 1.08 V, and a least `clk_keeper_ratio` of 3.371 at sf, -40 C and 1.08 V, in the CI run of commit c35e262. In the same run, tests/study/test_keeper_check.py found `python3 -m dotgen.bench keeper_dc --sweep` within 1% of both. With MN_kl at L 1 um, the pull-up ratio at fs, -40 C and 1.08 V falls below 2. tests/build/test_keeper_dc.py checks that the sweep passes, that the 1 um keeper falls below 2, and that an ngspice error, a missing current and a current of the wrong sign fail.

## Targets

`dotgen/targets.py` judges the targets of dotgen_ncdff_1 against sg13g2_dfrbp_1. It simulates nothing. It reads the figures that the paper_setup_hold and power study benches printed in their command.log at one corner, so each figure comes from the one bench that signoff runs and the tests read. `make targets` runs it at typ and slow on the last `signoff run`.

    python3 -m dotgen.targets --corner typ
    python3 -m dotgen.targets --corner slow --sim

Options: `--corner typ|slow` (default typ), `--sim` to read each bench from its own `signoff sim` folder (build/signoff/dotgen.sim.BENCH), and `--paper-setup-hold FOLDER` and `--power FOLDER` for any other signoff output folder, such as that of `signoff sim signoff/dotgen.toml paper_setup_hold power --schematic`.

| target | figure | bench | limit |
|---|---|---|---|
| setup_d_rise, setup_d_fall | two-flop setup of a rising and of a falling D2 | paper_setup_hold | at most 2 x sg13g2_dfrbp_1's |
| clock_to_q_rise, clock_to_q_fall | flop 2's clock-to-Q at the long period of the setup search, through an sg13g2_buf_2 on CLK into an sg13g2_inv_1, for a rising and a falling Q | paper_setup_hold | at most 1.5 x sg13g2_dfrbp_1's |
| idle_vdd_charge | VDD charge per idle cycle, the greater of D = 0 and D = 1 | power | at most 2 fC |
| idle_vdd_clk_charge | VDD plus CLK pin charge per idle cycle, the greater of D = 0 and D = 1 | power | at most 0.1 x sg13g2_dfrbp_1's |
| toggle_vdd_charge | VDD charge per cycle at activity 1, D and so Q changing every cycle | power | at most 1 x sg13g2_dfrbp_1's |

It prints the path and time of each log, every figure that it uses, and a table of the two cells with the bench, the ratio, the limit and `met` or `missed` for each target. The last line is `targets: pass` (exit code 0) or `targets: missed: ROW, ROW` (exit code 1). A missing log, or a figure that is missing, printed twice, garbled, not finite or not positive ends it with exit code 2. Note that the clock-to-Q targets were first set into 10 fF, and the bench's load is an sg13g2_inv_1.

The setup figures are those of the locked row setup_ratio, whose limit is the same. On the signoff folder of the CI run of commit c35e262, `python3 -m dotgen.targets --corner CORNER --paper-setup-hold F --power F` (F is build/signoff/dotgen), which reads what `make targets` reads, gave:

| target | typ, dotgen_ncdff_1 | typ, sg13g2_dfrbp_1 | typ, ratio | slow, dotgen_ncdff_1 | slow, sg13g2_dfrbp_1 | slow, ratio |
|---|---|---|---|---|---|---|
| setup_d_rise (ps) | 490.6 | 160.2 | 3.06 | 796.7 | 275.7 | 2.89 |
| setup_d_fall (ps) | 457.2 | 155.4 | 2.94 | 734.2 | 251.9 | 2.91 |
| clock_to_q_rise (ps) | 382.6 | 168.5 | 2.27 | 647.3 | 269.2 | 2.40 |
| clock_to_q_fall (ps) | 417.5 | 167.4 | 2.49 | 702.6 | 272.4 | 2.58 |
| idle_vdd_charge (fC) | 0.0124 | 18.41 | 0.0007 | 0.0233 | 16.45 | 0.0014 |
| idle_vdd_clk_charge (fC) | 2.178 | 22.78 | 0.096 | 1.946 | 20.27 | 0.096 |
| toggle_vdd_charge (fC) | 78.13 | 50.95 | 1.53 | 70.24 | 45.64 | 1.54 |

### Figures before layout

On the schematics (the CDL of the circuit description and the kit's netlists), `signoff sim signoff/dotgen.toml paper_setup_hold power --schematic` on commit bac4ce4, read with `python3 -m dotgen.targets --paper-setup-hold F --power F` (F is build/signoff/dotgen.sim.paper_setup_hold+power), gave the figures below. There is no wiring in them, so the drawn cell is slower and takes more charge. At slow the paper_setup_hold bench failed on the schematics, because the hold search of sg13g2_dfrbp_1 at D rise never brackets: every trial up to the far end of its first bracket (442 ps of skew, the path delay plus 0.15 times the clock-to-Q plus 25 ps) passed (design review M4). So its slow column holds the charges alone.

| target | typ, dotgen_ncdff_1 | typ, sg13g2_dfrbp_1 | typ, ratio | slow, dotgen_ncdff_1 | slow, sg13g2_dfrbp_1 | slow, ratio |
|---|---|---|---|---|---|---|
| setup_d_rise (ps) | 258.4 | 116.5 | 2.22 | | | |
| setup_d_fall (ps) | 255.3 | 122.5 | 2.08 | | | |
| clock_to_q_rise (ps) | 224.2 | 190.5 | 1.18 | | | |
| clock_to_q_fall (ps) | 237.1 | 169.1 | 1.40 | | | |
| idle_vdd_charge (fC) | 0.0444 | 16.61 | 0.0027 | 0.0499 | 14.59 | 0.0034 |
| idle_vdd_clk_charge (fC) | 1.586 | 21.58 | 0.074 | 1.371 | 18.87 | 0.073 |
| toggle_vdd_charge (fC) | 43.98 | 45.21 | 0.97 | 38.68 | 39.92 | 0.97 |

The description meets every target but setup. An earlier targets deck (benches/targets.sp, which commit bac4ce4 removed), which searched the setup of each flop alone with D changing in the low phase, gave the kit flop's schematic 164 ps and 147 ps at typ on commit 094204d, and the description met its setup target there. In the two-flop bench the kit flop's schematic needs only 116.5 and 122.5 ps. Note that the kit's Liberty uses another pass criterion, so it is not a reference for these figures.

## Liberty checks

tests/build/test_liberty_checks.py compares the figures of the built Liberty that signoff does not simulate again with a second simulation of its own. It does not check the pin capacitance, because signoff's arcs check holds it. It reads build/lib/ and build/extracted/dotgen_ncdff_1.spice, fills its decks from tests/cases/characterise/checks.sp and writes each run under build/checks/CORNER/. Every flop in a deck has its own VDD and D sources, the ramps are straight, and each figure is taken at the first index point (0.0186 ns slews, and 0.0234 pF on Q where a load applies). Set DOTGEN_LIB to read the Liberty from another folder.

    PDK_ROOT=/opt/pdk python3 -m pytest -q -s -rxX tests/build/test_liberty_checks.py

The setup and hold checks simulate one point on each side of the Liberty value, not a second search. For each D edge, one deck at a 1 ps largest step (the characteriser searches at 20 ps) holds a flop of its own for each trial on one clock: a wake trial at a long offset, which gives the reference clock-to-Q, a wake trial 5 ps above the Liberty value, which must pass, a wake trial a band below it, which must fail, and a sleep trial at that lower point, which must pass, because the gating asleep is the easier state. A trial passes by the characteriser's criterion, so Q must settle with a clock-to-Q at most 10% above the reference. The Liberty value is the passing end of a bracket up to 3% or 2 ps wide, so the boundary may lie that far below it, and 5 ps more either way is left for the two steps. For the committed Liberty the band is therefore 19.9 and 19.0 ps for the setups and 7 ps for the holds. Its setups for the two D edges differ by 29 ps and its holds by 84 ps, so a swapped edge or a factor of 2 puts one trial on the wrong side. A sweep at 1 ps in 2 ps offsets, made once on the committed Liberty before commit 2773b6a to set the band, put the setup boundary 12 to 14 ps below the Liberty value and the hold boundary 0 to 4 ps below it.

The energy run clocks seven flops at a 10 ns period, longer than the characteriser's 4.06 ns, and measures eight cycles after two cycles of settling. Two flops are idle (D = Q = 0 and D = Q = 1). In the toggling flop, D changes 2.5 ns after every rising edge, so Q toggles at every edge and the gating wakes at every falling edge. In each of four pulse flops, D leaves Q 1.5 ns after a CLK edge and comes back 1.75 ns later, in every high phase or in every low phase, with Q = 0 or Q = 1. Each window starts half a ramp before its edge, as in the characteriser, and is predicted by the table value plus the Liberty's leakage of its state over the window. An energy must agree within 10% of its table value (of the larger of rise and fall in the equal states). That catches a factor of 2 and a swapped edge, because the equal state's rise and fall have opposite signs and the two D edges of one state differ by 30% to 130% in the committed Liberty. Each test prints how far the other edge and the other states would lie. The simulator integrates each supply current in a 1 fF capacitor, because in a trial before commit cc1224d, integrating the written current afterwards read the idle cycle 30% low at a 5 ps step.

The table gives the results of the CI run of commit c35e262, on the Liberty that it built and that signoff's rebuilt check found equal to the committed one. CI does not print them, so they were printed by the file's own code from that run's ngspice logs under build/checks/, with no new simulation. The energy runs and the setup and hold checks are made at typ only. In that run, with the build tests sharing 8 cores, the energy run took 129 s of ngspice's elapsed time, and the setup and hold tests took 31 and 25 s.

| check | compared with | tolerance | result at typ | result at slow |
|---|---|---|---|---|
| setup, D rise and D fall | one wake trial above and one below the Liberty value, and a sleep trial below, at 1 ps | passes 5 ps above, fails 19.9 and 19.0 ps below | 496.7 and 468.0 ps: passed at 501.7 and 473.0 ps, failed at 476.8 and 449.0 ps | not run |
| hold, D rise and D fall | as for setup | passes 5 ps above, fails 7 ps below | -46.8 and 37.8 ps: passed at -41.8 and 42.8 ps, failed at -53.8 and 30.8 ps (clock-to-Q 503.6 and 414.2 ps, against at most 444.1 and 404.9 ps) | not run |
| CLK rise and fall when `!D&!Q` | idle flop with D = Q = 0, each half period | 10% | -0.001478 and 0.0015091 pJ against -0.0014875 and 0.0015024 pJ | not run |
| CLK rise and fall when `D&Q` | idle flop with D = Q = 1, each half period | 10% | -0.0010048 and 0.0010353 pJ against -0.0010206 and 0.0010339 pJ | not run |
| idle cycle, rise and fall with 10 ns of leakage | both idle flops | 30% of the measured energy | 3.111e-05 and 3.055e-05 pJ against 1.496e-05 and 1.336e-05 pJ (strict xfail) | not run |
| Q rise and fall arc, with the load's energy C VDD squared on a rise | toggling flop, from the CLK edge to the D change | 10% | 0.072672 and 0.046297 pJ against 0.072639 and 0.04626 pJ | not run |
| CLK fall when `!D&Q` and when `D&!Q` | toggling flop, wake-up of D = 0 and of D = 1 | 10% | 0.029186 pJ (D = 0) and 0.033212 pJ (D = 1), each within 1% of its own table | not run |
| whole cycle of the toggling flop | sum of its windows | 5% | 0.10646 pJ against 0.10622 pJ | not run |
| D rise and fall when `CLK&!Q`, `CLK&Q`, `!CLK&!Q` and `!CLK&Q` | pulse flops, 1.75 ns after each D edge | 10% | all eight from -0.9% to +3.7% | not run |
| CLK fall after a D pulse in the high phase, against the equal state | pulse flops with CLK high | 10% | +7.2% (D = Q = 0) and +12.5% (D = Q = 1, strict xfail) | not run |
| CLK rise after a D pulse in the low phase, against the equal state | pulse flops with CLK low | 10% | 0.021051 and 0.020014 pJ against -0.0014875 and -0.0010206 pJ (strict xfails) | not run |
| leakage of the eight states | operating point with a `.nodeset` of each state | 10% | -1.4% to -2.9% | -0.1% to -0.7% |

The five listed misses are strict xfails, and each names its measured values. They are on the pending list as `plan:view:liberty_energy`. In that run, the rise and fall of the idle states each agree within 1.5%, but an idle cycle is a small difference of the two, so it misses by about 1.6e-05 pJ, about 1% of either edge. The wake-up of D = 1 takes 14% more than that of D = 0, so each has a state of its own. A D pulse in the low phase wakes the gating, and the keeper holds `ckgb` high until the next CLK rise puts the gating to sleep. No table holds the energy of that rise, so the Liberty gives such a pulse about 0.022 pJ too little. A D pulse in the high phase discharges the floating node `pu`, and the following CLK fall charges it again for about 0.0001 pJ.

## Study benches

The study benches are commands that signoff runs as [[bench]] entries of signoff/dotgen.toml, on the netlists that it extracts, at both corners of the locked limits. Each is `python3 -m dotgen.study run BENCH`, in dotgen/study/. signoff gives the command its run folder, its corner and two files: a header with the kit's models, the temperature, `.param vdd` and a seed (with the mismatch models when it draws a sample), and cells.spice, the extracted netlists of the cells that the bench's `cell` list names, the kit cells among them. The command writes one deck for each job, includes both files after the deck's title, and runs the jobs in parallel through the runner, each in a folder of its own under the run folder. A job is one cell, so no run grows with the library. The kit flops run once a corner, beside the cells. The command then reads every run, computes the worst over cells and the ratios to the kit flop itself, and prints the figures that the locked rows name, followed by a line with the CPU and wall seconds of each run.

The cells that a bench runs are listed in build/study/cells, one name a line. `make` lists every drawn cell of cells.toml, so a cell drawn later is covered without a new row. `make cell CELL=NAME`, the build of a planted fault, lists the patched cell alone, so a fault costs the same at ten cells as at one. A missing or empty list, a name listed twice or a cell that is not drawn fails the bench. To run one bench while you work on it, use

    signoff sim signoff/dotgen.toml capture --corner typ

which prints the figures and leaves the run under build/signoff/dotgen.sim.capture/spec/capture/typ/, with a folder for each job.

Each cell in a deck has its own VDD. CLK and D come from ideal 50 ps ramps through an sg13g2_buf_2 on a supply of their own, so the edge at the cell is a real buffer's and the charge taken by the pins is apart from the cell's VDD. Q drives the input of an sg13g2_inv_1 and 5 fF. The deck sees only `.param vdd` of its corner, so a value that differs between corners is chosen by VDD (`corner_param` in dotgen/study/__init__.py). Any other VDD gives -1, which no time may be, and the run fails.

Each bench sets `minutes`, signoff's limit on one run of its command, with room for ten cells on a 2-core machine (section Cost of the user guide).

### capture

24 cycles at 200 MHz with a 50% duty clock, one run a cell. D is held across edges (the gating asleep), changed in the low phase before an edge (the gating awake), changed in the high phase (the gating wakes when CLK falls), and twice changed in the high phase before a low phase as short as the Liberty's low min_pulse_width at its first slew index (354.9 ps at typ and 570.5 ps at slow in the committed Liberty). The first edge only sets the state, because at slow the operating point leaves Q at 0.475 V (the CI run of commit c35e262). The command reads the pin waveforms, takes the expected value from D at each rising CLK edge (D must be within 10% of a rail there), and counts an error wherever Q is not within 10% of VDD of that rail from 1.25 ns after the edge to the next edge. It prints `errors`, the count for each cell, and the short low phase measured at the CLK pin beside the Liberty's.

The kit buffer's rising and falling delays differ, without mismatch by about 4.1 ps (typ) and 5.1 ps (slow) in the first pass of the CI run of commit c35e262, and by several ps more with mismatch, so the ideal ramp does not give the Liberty's phase at the pin by itself. Each run therefore makes a first pass up to just after the last short phase, measures each short phase at the pin, moves the opening edge of each by its error with `alterparam`, and runs again after `reset`. A run keeps its mismatch sample across `reset`. The run fails if a phase at the pin is more than 1 ps from the Liberty's. With 24 mismatch samples at slow (`signoff sim signoff/dotgen.toml capture --corner slow --samples 24 --seed 60391`, which tests/build/test_capture_mismatch.py runs), every phase came within 0.1 ps in the CI run of commit c35e262. The bench without the trim could not judge 2 of the 24 samples (design review M1). In 6 of those samples (2, 4, 8, 13, 14 and 24 in that run) the cell misses the capture after the short phase, which tests/build/test_capture_mismatch.py lists as a strict xfail (design review M2).

### glitch

D pulses away from Q and back, in the high phase after a rising edge, with widths of 50 ps, 150 ps and 400 ps at the buffer's input, starting 0.25 ns, 1.1 ns and 1.9 ns after the edge. The nine pulses come first with Q = 0 and then with Q = 1, each in its own cycle, and each set ends with a real change, which must be captured. The post script prints `false_captures`, the edges after a glitch at which Q leaves its value, and the least swing of each width at the D pin. A missed real change fails the run, because the bench then cannot show a false capture. Note that sg13g2_buf_2 lets only part of a 50 ps pulse through (0.125 V, 10% of VDD, at typ and 0.030 V, 3%, at slow in the CI run of commit c35e262), so that width tests a runt pulse.

### keeper

`python3 -m dotgen.study run keeper` measures the keeper ratio of every listed cell with a keeper, over the processes tt, ss, ff, sf and fs, at -40 C and 125 C, and at 1.08 V and 1.32 V. Each of the 20 points is one ngspice run with the kit's mismatch sections (mos_tt_mismatch and so on) and a fixed seed, the point's number, and the 20 runs go in parallel. These decks set their own models, temperature and VDD, so they do not include signoff's header, and the bench has `no_corners`. Each run holds `ckgb` at VDD/2 in four small circuits, as keeper_dc.sp does, in one copy without mismatch and 100 copies with it. The paths are found from the circuit description's nets, so the reset cell's three-device stack is measured too, and a topology that the bench does not know fails. Before it runs, the bench checks that the extracted netlist that signoff gives it holds the same devices on `ckgb`, `pu`, `kn` and `kp`. It prints `least_ratio`, the least of the pull-up over the keeper NMOS and of the CLK NMOS over the keeper PMOS, with the point of each, and the least ratio without mismatch. signoff runs the command at each corner although it has `no_corners`, so its cost counts twice.

### power

One run a cell, for every listed cell and for sg13g2_dfrbp_1 and sg13g2_dfrbpq_1, each with one flop for each activity: activity 0 with D = 0 and with D = 1, then 1/8, 1/4, 1/2 and 1. Activity is the average number of transitions of D in a clock cycle, with D periodic (New Clock-Gating Techniques for Low-Power Flip-flops, section 4), and D changes in the middle of the high phase. The clock runs at 200 MHz with a 50% duty, and the figures are averaged over the 16 cycles from 21.25 ns to 101.25 ns, after 4 cycles of settling, which hold a whole period of D at 1/8. Each flop has its own VDD and its own CLK and D buffers, and a 0 V source between the CLK buffer and the pin, whose current is integrated only while it flows into the pin. The deck measures per flop the charge from VDD and into the CLK pin per cycle, the peak VDD current in the window, and Q 0.2 ns before every edge, which must hold the D of the edge before within 10% of VDD. It uses Gear integration, at a 100 ps largest step. In the first idle charge deck (idle_charge.sp of commit 9af3077), trapezoidal integration made the currents ring from step to step, and the positive part of the CLK pin current read 8 times too high. The idle VDD charge of the gated cell is one to two hundredths of a fC per cycle (0.0095 to 0.0233 fC in the CI run of commit c35e262). It is the difference of about 1 fC that each CLK edge couples into VDD and takes back (0.85 to 1.25 fC at typ, the committed Liberty's CLK power with D equal to Q divided by VDD), so reltol is 1e-4 and trtol is 1. In that first deck, ngspice's default tolerances and a 20 ps step made this figure come out negative.

| figure | what |
|---|---|
| idle_vdd_charge_fc | worst gated cell and D, charge per idle cycle from VDD, fC |
| idle_charge_ratio | worst gated cell and D, VDD plus CLK pin charge per idle cycle over sg13g2_dfrbp_1's with the same D |
| peak_current_ratio | worst gated cell, peak VDD current over sg13g2_dfrbp_1's at activity 0 (each D) and at activity 1 |
| missed_captures | wrong or missed captures, every flop and edge |
| alpha_lim | least over gated cells of the activity at which the cell's line of VDD plus CLK pin charge meets sg13g2_dfrbp_1's, fitted by least squares over the five activities, activity 0 taken as the mean of its two D values |

alpha_lim is 0 when the gated cell takes no less charge than the kit flop at activity 0, and the run fails when its line is below the kit flop's and never meets it. The paper's idle saving of 74% and break-even activities of 0.36 and 0.17 are printed beside the figures as context and are never pass marks. The run of sg13g2_dfrbp_1 also prints the gate charge per area of two 10 um reference devices driven by the same clock, for the hand check below, and the supply voltage. The command merges the figures of the three runs, and a name printed by two runs fails it. It prints the charges of every cell and activity beside the rows' figures, which `make targets` reads.

The time step was chosen against a run at 2 ps of the deck that held every cell, made once when the bench was written (commit ca25fd0). At 100 ps every charge and every peak current of the kit flops, and the gated cell's CLK pin charge and idle peak current, lay within 0.3% (2.7% for the idle peak) of the 2 ps run. With trtol 7 the run took half the time, but the idle VDD charge came out negative and the pin charge 16% high. A run of one cell takes its own time steps, so the run of dotgen_ncdff_1 was compared once more with its deck at 2 ps, at typ, before commit 2773b6a (306 CPU seconds against 44 at 100 ps). Its CLK pin charges lay within 0.4% and its idle peak currents within 2.6%. Its idle VDD charge read 0.0095 and 0.0124 fC at 100 ps, the figures of the CI run of commit c35e262, against 0.0146 and 0.0129 fC at 2 ps (D = 0 and D = 1). So the row's figure, the greater of the two, reads 4% low, and the lesser 35% low, within a factor of 2 and a hundred times below the row's 2 fC (design review T7). No test repeats this comparison of the drawn cell. The study checks below compare the kit flop alone with a finer step.

The tests in tests/study compare the figures of the power and keeper benches, which signoff does not simulate a second way, with a hand calculation or a second run, from the folders of the last `signoff run` (test_power_checks.py and test_keeper_check.py). They first check that each run folder holds the deck that the command writes now, and that the figures in command.log are those that its runs printed. Set DOTGEN_POWER_RUNS to read the power bench from another folder of the same layout. Every check passed in the CI run of commit c35e262. CI does not print their figures, so the last column was printed by the tests' own code from that run's folders, reading its ngspice logs with no new simulation, except for the keeper check, whose second sweep ran in a temporary folder.

| check | compared with | tolerance | result in the CI run of commit c35e262 |
|---|---|---|---|
| idle CLK pin charge of each gated cell | C V of its CLK gates (gate area times the reference devices' charge per area) and of its CLK wiring, from the extracted netlist | 40% | 2.165 against 1.925 fC at typ and 1.922 against 1.687 fC at slow (D = 0) |
| alpha_lim | the two-point formula from the idle and full-activity charges | 10% | 0.444 against 0.446 at typ and 0.439 against 0.441 at slow |
| sg13g2_dfrbp_1's charges and peak currents at typ | the kit flop's deck at a 10 ps largest step, one run an activity, with the header and cells of the signoff run | 2% for charges, 3% for peaks | every figure within 0.3% |
| keeper bench, least ratios without mismatch | keeper_dc.sp over the same 20 points, as `python3 -m dotgen.bench keeper_dc --sweep` runs it | 1% | passed, against the bench's 2.480 and 3.371 |

### paper_setup_hold

The two-flop circuit of New Clock-Gating Techniques for Low-Power Flip-flops, section 4 (Figure 11), for every listed flop and for sg13g2_dfrbp_1. Flop 1's D comes from an ideal source through an sg13g2_buf_2 and changes a quarter period after an edge. Its Q drives two sg13g2_inv_1 in series, the logic, whose output is D2 of flop 2. CK1 and CK2 come through buffers of their own, and CK2's ideal source is delayed by the skew. Each run holds the three searches of one cell and D2 edge (setup, 50% duty setup and hold), each with its own pair of flops, so that they advance together in one transient an iteration. A drawn cell and the kit flop therefore have two runs each, and the four go in parallel. The deck first runs at a long period (1.4 ns at typ, 2.2 ns at slow) to measure the path delay from CK1 to D2 and the clock-to-Q of flop 2, and sets each bracket from them. Its .control block then bisects every bracket at once with alterparam, reset and tran, until every bracket is narrower than 2 ps or 3% of its value, for at most ten runs. A trial passes when flop 2 stores the right value with a clock-to-Q at most 10% above its long-period value, the characteriser's criterion (design review R13). The run fails when a long-period trial fails, a search never brackets or is still open after the last step, flop 2 does not hold the expected value at an earlier edge, or a trial edge lands more than 5 ps from where its parameter puts it.

| search | how | figure |
|---|---|---|
| setup | skew 0, the high phase 0.65 times the path delay, so D2 changes in flop 2's low phase (design review S2), and the period bisected down to its least | the time from the D2 edge to the CK2 edge at the least period |
| 50% duty setup | as setup, with a 50% duty clock | printed beside it, not judged |
| hold | a long period, and the skew bisected up to its largest passing value | the time from the CK2 edge to the D2 edge at that skew |

In the setup searches, flop 2 holds its value at the launch edge, so its gating is asleep when D2 changes and must wake, the state of the characteriser's main setup search. If flop 2 toggled at the launch edge, its Q would still differ from D2 when the short high phase ends, the gating would wake at the clock fall, and the bench would measure the setup of the gating already awake, 347 and 398 ps at typ in a trial form of the bench run before commit 3b468a4, against the Liberty's 497 and 467 ps (design review T8). In the hold searches flop 2 toggles every cycle, so each late D2 change meets the gating awake, the state that gives the positive hold (design review R9).

The cycles that set the state follow the longest passing period of the run's own setup search. The other D edge's state cycles pass through them. In the runs made up to commit 2773b6a they passed with at least 30 ps of margin, which the bench does not print, and a miss there fails the run as a trial that did not start (`broken_trials`, 0 in the CI run of commit c35e262). The command compares each setup and hold of a drawn cell with its Liberty at that corner, interpolated bilinearly at the slews measured at D2 and CK2 in the run. It prints `disagreement`, the worst over cells, D edges and both constraints of the difference over the larger of 10% of the table value and 10 ps, and `setup_ratio`, the worst cell and edge of its setup over sg13g2_dfrbp_1's in the same run. The kit flop's own results are printed and not judged, because the kit's Liberty uses another pass criterion. In the CI run of commit c35e262 its setups lay 3.6 to 4.6 tolerances from the kit's Liberty (160.2 and 155.4 ps at typ, against 112.0 and 113.9 ps), and its hold at D rise 4.2 (typ) and 8.0 (slow) tolerances. The deck runs at a 10 ps largest step. Against a whole run at 2 ps of the deck that held every search in one run, made once before commit 872520b, every setup and hold moved by 2.5 ps or less and every slew by 1.3 ps. The runs of one cell and edge take time steps of their own. Against the signoff run of commit 872520b, which ran that one deck, the split runs (as in the CI run of commit c35e262) moved every setup and hold of dotgen_ncdff_1 by 1.2 ps or less and its slews by up to 2 ps, and the kit flop's hold at D rise by 2.3 ps at typ, because its state cycles now follow its own shorter period. The 2 ps reference has not been made again for the split runs. disagreement went from 0.356 to 0.467 at typ, all of it from a hold 1.2 ps further along, against the hold's 10 ps tolerance. In the CI run of commit c35e262, a run of dotgen_ncdff_1 took 33 to 36 CPU seconds at typ and 49 to 52 at slow, and one of the kit flop 21 to 22 and 33 to 34.

### Planted fault comp_pmos_short

tests/faults/comp_pmos_short.patch joins the net `pu` to `ckgb` in the circuit description of dotgen_ncdff_1, which shorts the source and drain of MP_cmp, the PMOS that `compb` drives in the pull-up of `ckgb`. The CLK PMOS is then alone in the pull-up, so the cell is an ungated flop. signoff applies the patch to a copy of the project, runs `make cell CELL=dotgen_ncdff_1`, which regenerates the layout and the CDL from the description and lists that cell alone in build/study/cells, and runs one row in each of two entries of signoff/dotgen.toml.

| entry | row | result in the CI run of commit c35e262 |
|---|---|---|
| comp_pmos_short_idle_charge | idle_vdd_charge | caught, 41.6 fC at typ and 37.9 fC at slow against at most 2 |
| comp_pmos_short_glitch | glitch_false_captures | missed, 0 false captures at both corners |

The glitch entry is kept as the specification gives it, and its miss is listed on the pending list as `dotgen:faults:comp_pmos_short_glitch`. The faulty cell still captures every value right, so a glitch in the high phase cannot reach its latches, as the architecture's section Planted faults predicts. The idle charge entry runs the patched cell and the two kit flops at both corners, 262 CPU seconds in all in that run, and the glitch entry the patched cell alone, 10 CPU seconds.
