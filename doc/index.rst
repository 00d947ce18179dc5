dotgen
======

dotgen is a library of clock-gated flip-flops and latches for IHP SG13G2. A gated cell compares its data input with its stored state and lets the clock reach its latches only when the two differ. A register that holds its value therefore draws almost no clock current. The gating circuits are those of the paper New Clock-Gating Techniques for Low-Power Flip-flops, sections 2 and 3. The cells are drawn for the sg13g2_stdcell row, to be placed beside the kit's own cells.

Cells
-----

The library is planned as ten cells in two releases. A cell enters the signoff configuration and the views only once it is drawn. Until then it has a ``plan:cell:NAME`` row on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 22 58 10 10

   * - cell
     - function
     - release
     - drawn
   * - dotgen_ncdff_1
     - NC2MOS-gated D flip-flop that captures on the rising edge of CLK
     - 1
     - yes
   * - dotgen_dgdffn_1
     - double-gated D flip-flop that captures on the falling edge of CLK_N
     - 1
     - no
   * - dotgen_ncdffr_1
     - NC2MOS-gated D flip-flop with a reset to Q = 0 while RESET_B is low
     - 1
     - yes
   * - dotgen_gdlhq_1
     - gated latch, transparent while GATE is high
     - 1
     - yes
   * - dotgen_ncdff_2
     - NC2MOS-gated D flip-flop with twice the output drive
     - 2
     - no
   * - dotgen_dgdffrn_1
     - double-gated D flip-flop on CLK_N with a reset while RESET_B is low
     - 2
     - no
   * - dotgen_gdllq_1
     - gated latch, transparent while GATE_N is low
     - 2
     - no
   * - dotgen_ncmbff2_1
     - two NC2MOS-gated D flip-flops that share one CLK pin
     - 2
     - no
   * - dotgen_tgdff_1
     - ungated transmission-gate D flip-flop, the baseline for the gated cells
     - 2
     - no
   * - dotgen_tgdffr_1
     - ungated transmission-gate D flip-flop with a reset while RESET_B is low
     - 2
     - no

The NC2MOS DFF
--------------

dotgen_ncdff_1 is a master-slave flip-flop of two static transmission-gate latches. D enters through an inverter, which gives ``db``, so the driver of D never sees a transmission gate. A comparator forms ``compb``, the XOR of ``db`` and Q, which is low when D differs from Q. It is a transmission-gate selector that passes ``db`` while Q is low and ``dbb``, the inverse of ``db`` from an inverter of its own, while Q is high. The gating stage drives the node ``ckgb``. It is pulled down by one NMOS on CLK and pulled up through two PMOS in series, one on CLK and one on ``compb``. An inverter turns ``ckgb`` into ``ckg``, and the two clock the latches. A weak keeper holds ``ckgb`` whenever neither side of the stage drives it.

.. list-table::
   :header-rows: 1

   * - CLK
     - D against Q
     - ``ckgb``
     - ``ckg``
     - master
     - slave
   * - high
     - any
     - low
     - high
     - holds
     - passes
   * - low
     - different
     - high
     - low
     - passes
     - holds
   * - low
     - equal
     - kept by the keeper
     - unchanged
     - unchanged
     - unchanged

Only the CLK NMOS can pull ``ckgb`` low, so the slave can only open on a rising edge of CLK. A change of D while CLK is high cannot reach ``ckgb``, because the CLK PMOS is off. While D equals Q, a clock edge switches the gates of the two CLK transistors and nothing else in the cell. Setup is longer than that of an ungated flop, because it includes the comparator and the gating stage. Hold depends on whether the gating is awake, and the timing views will give the worse of the two cases.

The pins follow the names of the kit's cells.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - pin
     - direction
     - function
   * - CLK
     - input
     - clock, D is captured on the rising edge
   * - D
     - input
     - data
   * - Q
     - output
     - stored value
   * - VDD
     - supply
     - 1.2 V supply
   * - VSS
     - supply
     - ground

The Verilog model behaves as a plain D flip-flop, because the gating cannot be seen at the pins. Its specify block takes the clock-to-Q delays, setup, hold and pulse widths from the typical Liberty at one index point (every input slew 0.0186 ns, Q loaded with 0.0234 pF), and a comment above the block names the file and the point.

The reset flop
--------------

dotgen_ncdffr_1 is dotgen_ncdff_1 with an active-low RESET_B, in the kit's pin order Q, CLK, D, RESET_B. An inverter makes the internal ``RESET``. While it is high, an NMOS pulls ``ckgb`` low beside the CLK NMOS and a PMOS between the CLK and ``compb`` PMOS cuts the pull-up stack, so the master holds and the slave passes. Two NMOS pull ``m2`` and ``s1`` low, the state of Q = 0, and no pull-down fights a driver once the master has flipped. The stack of three PMOS is weaker than the plain cell's two, so its keeper NMOS is 3.5 um long where the plain cell's is 2.5 um. The cell is 41 devices and 66 sites wide.

Its Liberty has ``clear : "!RESET_B"``, the RESET_B to Q arc (``timing_type : clear``), recovery and removal of RESET_B to CLK, a low min_pulse_width of RESET_B, and leakage and power states that name RESET_B. tests/build/test_reset.py resets the extracted cell with CLK running, stopped high and stopped low, at typ, slow and fs at -40 C, and holds the RESET_B to Q delay within 10% of the Liberty's arc (393.5 to 403.2 ps against 390.3 ps at typ and 640.4 to 649.0 ps against 635.0 ps at slow, in a run of the test on commit 25bc4cc).

The gated latch
---------------

dotgen_gdlhq_1 is a transmission-gate latch, transparent while GATE is high and D differs from Q, with the pins Q, D, GATE. One complex gate forms ``ckgb``, the complement of GATE AND (D XOR Q), and an inverter gives ``ckg``; the latch closes itself once Q equals D. The storage node must be past its full swing before the gate falls, and the capture bench checks that race at both corners. The cell is 24 devices and 32 sites wide.

Its Liberty has a ``latch`` group, the D to Q arc while GATE is high, the GATE to Q arc from the opening edge, setup and hold of D to the falling GATE, and a high min_pulse_width of GATE. The study benches read the latch's closing edge and opaque phase from its pin description: the capture and glitch benches judge it at the falling GATE with its glitches while GATE is low, and the paper_setup_hold bench launches from sg13g2_dfrbp_1 and sweeps the falling GATE (design review U4).

Each style's pins, clock edge or level, Liberty group, Verilog behaviour and power states are one description in dotgen/circuits/function.py, which the characteriser, the Liberty, Verilog and datasheet writers and the study benches read.

Layout
------

The generator places the devices of the circuit description in gate columns, PMOS along the top of the 3.78 um row and NMOS along the bottom, in the order that the plan in dotgen/plans/ncdff.py gives. Each device has its own width. A device wider than its row's finger limit (0.61 um NMOS, 0.75 um PMOS) is drawn as fingers. Neighbouring devices that share a node share one diffusion, and their orientations are chosen so that as many neighbours as possible do. A node that only joins two series devices has no contact, and their gates stand 0.31 um apart. A node that leaves the diffusion has a contact, and routing columns then stand 0.395 um apart, so a shared contact puts its gates 0.79 um apart. A router joins the nets on poly and Metal1 only, so the block's router keeps every Metal2 track over the cell. It negotiates over a fixed count of passes and tries a fixed list of settings in turn, so a build is repeatable. The always-on keeper gates run straight in poly to their rails, through columns whose other side the plan keeps free of diffusion.

Each signal pin is a Metal1 bar 1.13 um long on a channel track, with the tracks above and below kept free of other nets along it. A Via1 therefore lands on it at two Metal2 tracks or more, wherever the platform's tracks fall, in both row orientations. The LEF gives each pin all the Metal1 of its net.

The width comes from ``make``, and the other figures from ``make targets``, which reads them from the paper_setup_hold and power benches of the last ``signoff run``, where the extracted cell runs beside sg13g2_dfrbp_1 in the same testbench. The Benches guide, section Targets, describes it. The figures below are from the signoff run of commit bac4ce4. Clock-to-Q is that of flop 2 of the two-flop bench at its long period, through an sg13g2_buf_2 on CLK into an sg13g2_inv_1.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 10 12 12

   * - figure
     - dotgen_ncdff_1, typ
     - sg13g2_dfrbp_1, typ
     - ratio, typ
     - ratio, slow
     - target
   * - width
     - 48 sites (87.1 um2)
     - 29 sites (52.6 um2)
     - 1.66
     - 1.66
     - at most 1.25
   * - setup, D rise
     - 490.6 ps
     - 160.2 ps
     - 3.06
     - 2.89
     - at most 2
   * - setup, D fall
     - 457.2 ps
     - 155.4 ps
     - 2.94
     - 2.91
     - at most 2
   * - clock-to-Q, Q rise
     - 382.6 ps
     - 168.5 ps
     - 2.27
     - 2.40
     - at most 1.5
   * - clock-to-Q, Q fall
     - 417.5 ps
     - 167.4 ps
     - 2.49
     - 2.58
     - at most 1.5
   * - idle VDD charge per cycle
     - 0.0124 fC
     - 18.4 fC
     - 0.0007
     - 0.0014
     - at most 2 fC
   * - idle charge per cycle, VDD and CLK pin
     - 2.18 fC
     - 22.8 fC
     - 0.096
     - 0.096
     - at most 0.1
   * - VDD charge per cycle, D toggling
     - 78.1 fC
     - 51.0 fC
     - 1.53
     - 1.54
     - at most 1

The cell meets its idle targets, which are its purpose, and misses the others. On the schematics the circuit description meets every target but setup, which is 2.22 and 2.08 times the kit flop's at typ (Benches guide, section Figures before layout), and the long wires of the wake-up path (db, ckgb and ckg take 6 to 8 fF each) double its delays. The router needs six spare columns, so the cell is 48 sites wide rather than 36. The design review, findings C2 and C5, gives the reasons, and the misses are on the pending list.

Timing views
------------

The Liberty files lib/dotgen_typ_1p20V_25C.lib and lib/dotgen_slow_1p08V_125C.lib come from the project's own ngspice runs on the netlist that ``signoff extract`` writes (build/extracted/CELL.spice), with the kit's models. ``make`` runs the characteriser after the extraction:

.. code-block:: sh

   python3 -m dotgen.characterise                  # every drawn cell, typ and slow, into build/lib/
   python3 -m dotgen.characterise --corner typ --jobs 4

It runs one single-threaded ngspice at a time in each worker, each deck in its own folder under build/characterise/CELL/CORNER/, and prints a line for every run and a last line with its runs, simulated flop-ns, wall and CPU time. A run that fails, a waveform that cannot be read, or a search that never brackets stops it with a message and exit code 1.

.. list-table::
   :header-rows: 1
   :widths: 12 20 16 52

   * - corner
     - models
     - VDD, temperature
     - file
   * - typ
     - mos_tt
     - 1.20 V, 25 C
     - dotgen_typ_1p20V_25C.lib
   * - slow
     - mos_ss
     - 1.08 V, 125 C
     - dotgen_slow_1p08V_125C.lib

Thresholds are those of the kit's Liberty (delays at 50%, slews from 20% to 80%), and every input is a straight ramp. The index points are a subset of the kit's own.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - table
     - first index
     - second index
   * - CLK to Q delay, Q slew, Q arc energy
     - CLK slew 0.0186, 0.174, 0.6408, 2.5074 ns
     - Q load 0.001, 0.0234, 0.108, 0.3 pF
   * - setup and hold, each D edge
     - D slew 0.0186, 0.174, 0.6408 ns
     - CLK slew 0.0186, 0.174, 0.6408 ns
   * - CLK min_pulse_width, high and low
     - CLK slew 0.0186, 0.174, 0.6408 ns
     -
   * - CLK and D internal power
     - input slew 0.0186, 0.174, 0.6408, 2.5074 ns
     -

A constraint is the smallest offset at which the cell stores the right value with a clock-to-Q at most 10% above its value at a long offset. Each trial has a prep edge that sets Q, then the trial edge one period later. Hold depends on the gating, so every setup and hold is first searched with Q different from the value that the edge stores (the gating awake), then tried once at that result with Q equal to it (the gating asleep). Where the second try fails, the second state is searched too and the larger value is kept. A flop's gating wakes during the low phase before the edge, and a slow wake-up, as in the reset flop's stack of three PMOS, leaves it still waking at the end of a slot. Every hold of a flop is therefore tried once more after a low phase of 1.6 ns at typ and 2.6 ns at slow, paired with a try in its own slot in the same deck, and where only the long low phase fails the hold is searched there and the larger value is kept. A search tries six offsets in one transient, from the longest down, then halves the bracket up to six times, until it is narrower than 2 ps or 3% of its value. A search whose bracket is still wider after six steps keeps its passing end and says so in the run's output. The slew pairs are grouped by their slower ramp, and each group runs in decks of its own, with a slot period that fits its ramps.

The low min_pulse_width of CLK covers the wake-up. D changes in the high phase, so the gating wakes only when CLK falls, and the low phase must hold the wake-up and the master's write. The high one covers the slave's write. Each width is first tried at the full ramp, the narrowest pulse that reaches both rails, and searched only where the cell fails there. At the slowest CLK slew both widths are the full ramp.

The CLK pin has internal power in four states. With D equal to Q the gating sleeps, and a CLK edge only switches the two CLK gates. This is given apart for D and Q high (``D&Q``) and for D and Q low (``!D&!Q``), because the two differ by about 40%. With D different from Q (``D&!Q`` and ``!D&Q``), the rising edge is a capture, whose energy is in the table of pin Q, so its CLK rise_power is 0, and the falling edge gives the wake-up after a change of D in the high phase, which costs about 14% more when D is high. D has internal power for each level of CLK and Q (``CLK&Q``, ``CLK&!Q``, ``!CLK&Q``, ``!CLK&!Q``), measured as D leaves Q and comes back.

Energies are the charge from the cell's VDD times VDD over a window from half a ramp before the edge to half a ramp before the next event, less the cell's mean leakage over the window and less the load's CV\ :sup:`2` on a rising Q. The charge that still flows a few ns after an edge therefore counts with that edge. Pin capacitance is the charge into the pin over the swing, until 0.5 ns after the ramp. Leakage is given for each static state of the clock, D and Q (eight for dotgen_ncdff_1, six for dotgen_gdlhq_1, whose open latch holds Q equal to D, and twelve with RESET_B for dotgen_ncdffr_1), from the supply current averaged over the last 100 ns of a 2 us hold, because the current 10 ns after an edge is still twice its value at rest. The supply current of dotgen_gdlhq_1 is still changing after 2 us in the states with GATE low at typ, because the inner nodes of its complex gate settle through leakage, so its leakage figures there, and the typical leakage in its datasheet, are not its settled leakage.

Each deck's largest time step was chosen against a run at 2 ps (``python3 -m dotgen.characterise --corner typ --step-check``, which runs a few decks both ways and prints the largest difference of each).

.. list-table::
   :header-rows: 1
   :widths: 34 12 27 27

   * - deck
     - step
     - largest difference from 2 ps, typ
     - largest difference from 2 ps, slow
   * - light delay deck (Q loads 0.001 and 0.0234 pF), CLK slew 0.0186 ns
     - 5 ps
     - +0.49 ps, the Q slew of 37.1 ps
     - -0.45 ps, a clock-to-Q of 630.5 ps
   * - heavy delay deck (0.108 and 0.3 pF), CLK slew 2.5074 ns
     - 10 ps
     - +0.33 ps, a clock-to-Q of 1731 ps
     - +0.28 ps, a clock-to-Q of 2419 ps
   * - power deck (energies and pin capacitance), slew 0.0186 ns
     - 10 ps
     - -0.13 fJ, a D energy of 11.8 fJ
     - -0.06 fJ, a D energy of 9.9 fJ
   * - setup search, slews 0.0186 ns
     - 20 ps
     - 0.00 ps, of 496.7 ps
     - 0.00 ps, of 826.2 ps
   * - hold search, slews 0.0186 ns
     - 20 ps
     - +4.13 ps, of -48.9 ps
     - 0.00 ps, of -74.5 ps

The hold search at typ lands 4 ps away at 2 ps, more than its 2 ps bracket, so a hold near zero is good to about 4 ps. At a 10 ps step the light deck's Q slew was 2.1 ps off (5.7%), more than the 5% that signoff's arcs check allows, so that deck runs at 5 ps. These figures come from ``python3 -m dotgen.characterise --step-check`` on the cell as now drawn.

The characteriser's budget is kept in simulated flop-ns, one instance of a cell for one ns. A cell at one corner may take at most 20,000 flop-ns, and a run that would pass it stops. The leakage deck, whose step is 5 ns, is outside the budget.

The table gives the cost of dotgen_ncdff_1 at both corners, 12,011 simulated flop-ns in 148 runs, on a machine with no other load. The 2-core run was pinned to two cores with ``taskset -c 0,1 python3 -m dotgen.characterise --jobs 2``. Both wrote the committed Liberty. Eight runs at once take a third more CPU time than two, because they share the processor's caches and clock.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - run
     - wall
     - CPU
     - CPU per flop-ns
   * - 8 cores, ``--jobs 8``
     - 167 s
     - 1167 s
     - 0.097 s
   * - 2 cores, ``--jobs 2``
     - 446 s
     - 876 s
     - 0.073 s

At these rates ten cells at both corners take about 150 to 200 CPU minutes, at least 20 to 25 minutes on 8 cores, against the 10 CPU minutes a cell of the architecture's budget (design review, finding L1). CI characterises each cell once. The section Cost gives the share of the characteriser in CI.

Study
-----

The study shows how each drawn cell behaves after extraction, beside sg13g2_dfrbp_1 in the same testbench. Each bench is a command, ``python3 -m dotgen.study run BENCH``, that signoff runs at both corners on the netlists that it extracts. It runs one ngspice job for each cell listed in build/study/cells (every drawn cell after ``make``), and the kit flops once, all in parallel, and it computes the worst over the cells and the ratios to the kit flop itself. The locked rows of signoff/dotgen.limits.toml judge the figures that it prints. The Benches guide, section Study benches, describes each bench. To run one bench while you work, use

.. code-block:: sh

   signoff sim signoff/dotgen.toml power --corner typ

Each cell in a run has its own VDD, and CLK and D reach it through an sg13g2_buf_2 on a supply of its own, so the clock edge is a real buffer's and the charge into the pins is measured apart from the cell's VDD.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - bench
     - what it runs
     - rows
   * - capture
     - 24 cycles at 200 MHz with a 50% duty clock. D holds and changes each level with the gating awake and asleep, changes in the high phase, and twice changes in the high phase before a low phase as short as the Liberty's low min_pulse_width, trimmed at the pin in a first pass.
     - capture_errors
   * - glitch
     - D pulses of 50 ps, 150 ps and 400 ps at three offsets in the high phase, with Q at 0 and at 1, each set followed by a real change
     - glitch_false_captures
   * - power
     - one flop for each activity (0 with D at 0 and at 1, 1/8, 1/4, 1/2 and 1), over 16 cycles at 200 MHz, for every drawn cell, sg13g2_dfrbp_1 and sg13g2_dfrbpq_1, with every capture checked
     - idle_vdd_charge, idle_charge_ratio, peak_current_ratio, power_missed_captures, and the stretch row alpha_lim
   * - paper_setup_hold
     - the two-flop circuit of New Clock-Gating Techniques for Low-Power Flip-flops, section 4 (Figure 11), with two sg13g2_inv_1 as the logic. The period is bisected to its least for setup, with a high phase shorter than the path, and the skew of the second clock to its largest for hold.
     - setup_hold_agreement, setup_ratio
   * - keeper
     - the currents of the pull-up stack, the CLK NMOS and the keeper with ``ckgb`` at VDD/2, over tt, ss, ff, sf and fs, -40 C and 125 C, 1.08 V and 1.32 V, with 100 mismatch samples at each point
     - keeper_ratio

The table gives the figures that the rows judge, from ``signoff run signoff/dotgen.toml`` on commit bac4ce4, in the CI run of that commit on 8 cores (build/signoff/dotgen/spec/).

.. list-table::
   :header-rows: 1
   :widths: 34 22 15 15 14

   * - row
     - limit
     - typ
     - slow
     - result
   * - capture_errors
     - at most 0
     - 0
     - 0
     - met
   * - glitch_false_captures
     - at most 0
     - 0
     - 0
     - met
   * - idle_vdd_charge (fC)
     - at most 2.0
     - 0.0124
     - 0.0233
     - met
   * - idle_charge_ratio
     - at most 1.0
     - 0.096
     - 0.096
     - met
   * - peak_current_ratio
     - at most 1.0
     - 0.604
     - 0.598
     - met
   * - power_missed_captures
     - at most 0
     - 0
     - 0
     - met
   * - keeper_ratio
     - at least 2.0
     - 2.257
     - 2.257
     - met
   * - setup_hold_agreement
     - at most 1.0
     - 0.467
     - 0.513
     - met
   * - setup_ratio
     - at most 2.0
     - 3.06
     - 2.91
     - missed
   * - alpha_lim (stretch)
     - recorded
     - 0.444
     - 0.439
     - context

The keeper sweep runs its own corners, so its figure is the same at both. Its least ratio is the pull-up over the keeper NMOS at fs, -40 C and 1.08 V, with mismatch. Without mismatch the least is 2.480 at the same point.

Power
~~~~~

Charges are per cycle at 200 MHz, in fC, and the peak is the largest VDD current in the 16 measured cycles, in uA. The idle figures are those of D = 0. The full-activity figures have D, and so Q, changing every cycle.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - dotgen_ncdff_1, typ
     - sg13g2_dfrbp_1, typ
     - dotgen_ncdff_1, slow
     - sg13g2_dfrbp_1, slow
   * - idle VDD charge
     - 0.0095
     - 18.36
     - 0.0233
     - 16.41
   * - idle CLK pin charge
     - 2.165
     - 4.369
     - 1.922
     - 3.824
   * - full-activity VDD charge
     - 78.13
     - 50.95
     - 70.24
     - 45.64
   * - full-activity VDD plus CLK pin charge
     - 80.94
     - 55.38
     - 72.73
     - 49.52
   * - idle peak VDD current
     - 45.8
     - 147.2
     - 25.5
     - 83.0
   * - full-activity peak VDD current
     - 146.3
     - 242.3
     - 81.5
     - 136.2

The gated cell saves 90% of the kit flop's idle charge (VDD plus CLK pin), against the 74% of New Clock-Gating Techniques for Low-Power Flip-flops, section 4, in its own process. Its line of charge over activity is 2.25 + 78.8 a fC at typ, against 22.75 + 32.6 a fC for sg13g2_dfrbp_1, so the two meet at a = 0.444. Against sg13g2_dfrbpq_1 they meet at 0.419. The paper gives 0.36. A register of dotgen_ncdff_1 therefore takes less charge than one of sg13g2_dfrbp_1 while its D makes fewer than about 0.44 transitions a cycle.

Setup and hold by the two-flop method
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Times in ps at the pins, each against the Liberty at the slews measured in the run, from ``signoff run signoff/dotgen.toml`` (the signoff run of commit 25bc4cc). The tolerance is the larger of 10% of the table value and 10 ps. The latch is flop 2 behind sg13g2_dfrbp_1 and is swept against its closing GATE edge (design review U4).

.. list-table::
   :header-rows: 1
   :widths: 18 26 14 14 14 14

   * - cell
     - constraint
     - two-flop, typ
     - Liberty, typ
     - two-flop, slow
     - Liberty, slow
   * - dotgen_ncdff_1
     - setup, D rise
     - 490.6
     - 496.5
     - 796.6
     - 805.0
   * -
     - setup, D fall
     - 457.4
     - 467.3
     - 734.3
     - 728.6
   * -
     - hold, D rise
     - -52.4
     - -47.1
     - -83.3
     - -78.2
   * -
     - hold, D fall
     - 35.0
     - 37.7
     - 81.6
     - 86.3
   * - dotgen_ncdffr_1
     - setup, D rise
     - 751.0
     - 741.1
     - 1216.2
     - 1211.0
   * -
     - setup, D fall
     - 682.8
     - 682.6
     - 1089.2
     - 1084.3
   * -
     - hold, D rise
     - -66.0
     - -62.9
     - -111.2
     - -108.2
   * -
     - hold, D fall
     - 61.8
     - 64.4
     - 131.8
     - 138.3
   * - dotgen_gdlhq_1
     - setup to GATE fall, D rise
     - 162.0
     - 150.6
     - 276.0
     - 261.1
   * -
     - setup to GATE fall, D fall
     - 280.6
     - 270.6
     - 477.6
     - 468.0
   * -
     - hold to GATE fall, D rise
     - -138.4
     - -132.1
     - -235.9
     - -230.6
   * -
     - hold to GATE fall, D fall
     - -207.9
     - -209.3
     - -354.8
     - -338.8

sg13g2_dfrbp_1 in the same bench has setups of 160.7 and 155.4 ps at typ and 275.8 and 251.7 ps at slow. The setup of dotgen_ncdff_1 is 3.05 and 2.94 times the kit flop's at typ and 2.89 and 2.92 at slow, and that of dotgen_ncdffr_1 4.67 and 4.39 at typ and 4.41 and 4.33 at slow, against the row's 2; the latch's is 1.01 and 1.81 at typ and 1.00 and 1.90 at slow. The wake-up paths set the misses (design review C5, and the three-PMOS stack of the reset flop), and they are on the pending list. The kit flop's setups lie 40 to 90 ps above the kit's Liberty, which uses another pass criterion, so they are not judged against it. With a 50% duty clock the least periods give setups within the search's bracket of the short high phase's (488.7 and 459.5 ps for dotgen_ncdff_1 and 724.2 and 695.9 ps for dotgen_ncdffr_1 at typ). The worst disagreement is 0.75 at typ and 0.57 at slow, the latch's setup at D rise.

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

signoff runs the study benches and judges their figures, but it does not simulate any figure a second way. The tests in tests/study, the last stage of ``make test``, compare the figures of the power and keeper benches with a hand calculation or a second run, from the folders of the signoff stage. The paper_setup_hold bench is itself the second simulation of the Liberty's setup and hold, and tests/build/test_liberty_checks.py holds the Liberty to a one-point check on each side at 1 ps. The results below are from the CI run of commit bac4ce4, whose study checks were run again with ``pytest -s`` to print them.

.. list-table::
   :header-rows: 1
   :widths: 34 34 12 20

   * - figure
     - compared with
     - tolerance
     - result
   * - idle CLK pin charge of dotgen_ncdff_1
     - C V of its CLK gates and CLK wiring
     - 40%
     - 2.165 against 1.925 fC at typ, 1.922 against 1.687 fC at slow
   * - alpha_lim
     - the two-point formula from the idle and full-activity charges
     - 10%
     - 0.444 against 0.446 at typ, 0.439 against 0.441 at slow
   * - sg13g2_dfrbp_1's charges and peaks at typ
     - the kit flop at a 10 ps largest step, one run an activity
     - 2%, peaks 3%
     - every figure within 0.3%
   * - keeper ratios without mismatch
     - keeper_dc.sp over the same 20 points
     - 1%
     - 2.4802 and 3.3714 in both

The idle VDD charge of the gated cell was compared once with a run of its deck at a 2 ps largest step. The row's figure, the greater of D = 0 and D = 1, reads 4% low at the bench's 100 ps step, and the lesser 35% low (0.0095 against 0.0146 fC at typ, D = 0), within a factor of 2 and a hundred times below the row (design review T7).

Planted fault
~~~~~~~~~~~~~

The fault comp_pmos_short shorts MP_cmp, the PMOS that ``compb`` drives in the pull-up of ``ckgb``. Its build, ``make cell CELL=dotgen_ncdff_1``, lists that cell alone for the benches. In the same signoff run, its idle charge entry was caught at 41.6 fC (typ) and 37.9 fC (slow) of idle VDD charge, against at most 2. Its glitch entry was missed, with 0 false captures at both corners, because the faulty cell is an ungated flop that still captures right. The miss is on the pending list (design review T5).

Cost
----

CI runs ``make test`` after its install step, and each stage prints its wall and CPU time. The stages are bound by processor time, so the cost is given in CPU-minutes, with a fixed part and a part for each drawn cell. The table splits the CI run of commit bac4ce4 on 8 cores (one drawn cell, 46.4 CPU-minutes in 9.0 minutes). The study benches and the faults print the CPU time of every ngspice run, so their split is measured: the kit flops' runs are the fixed part of the benches, and the faults are fixed for each patched cell. The characteriser, the build tests and signoff's checks of a cell simulate dotgen_ncdff_1 alone, so all of them count per cell. The last two columns are the architecture's budget.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 12 12

   * - stage
     - wall (s)
     - fixed (CPU-min)
     - per cell (CPU-min)
     - budget fixed
     - budget per cell
   * - install, unit tests, build
     - 30
     - 0.55
     - 0.24
     - 2
     - 0.5
   * - characterise at two corners
     - 142
     - 0
     - 16.2
     - 1
     - 10
   * - build-tests and study-checks
     - 167
     - 1.1
     - 9.4
     - 5
     - 2
   * - signoff's checks of a cell (drc, abutment, lvs, logic, arcs)
     - 
     - 0
     - 3.5
     - 2
     - 4
   * - study benches at two corners
     - 
     - 4.4
     - 6.1
     - 6
     - 8
   * - counter block through OpenROAD and its bench
     - 
     - not built
     - 
     - 20
     - 
   * - planted faults
     - 
     - 5.0
     - 
     - 5 for each patched cell
     - 
   * - total
     - 542
     - 11.0
     - 35.4
     - 41
     - 24.5

The signoff stage took 203 s of wall time and 18.9 CPU-minutes: 10.4 in the study benches' ngspice runs (spec check 97 s of wall time), 5.0 in the faults' (faults check 106 s), and 3.5 in the checks of the cell, the faults' builds and the commands' own work. The fixed part of the tests is the kit flop's six runs at 10 ps in the study checks (65 CPU seconds). The per-cell part of the tests is led by tests/build/test_capture_mismatch.py (24 mismatch samples of the capture bench at slow), the shared copy of tests/build/test_patched_description.py and the energy run of tests/build/test_liberty_checks.py.

The same commit was run once more on 2 cores (``taskset -c 0,1 bash .ci/run`` on a clean clone). It took 21.7 minutes and 41.6 CPU-minutes, less CPU time than on 8 cores, where more runs share the processor's caches and signoff starts as many commands as there are cores.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - stage
     - 8 cores, wall (s)
     - 8 cores, CPU (s)
     - 2 cores, wall (s)
     - 2 cores, CPU (s)
   * - install
     - 10.2
     - 9.6
     - 9.6
     - 9.2
   * - unit
     - 4.6
     - 23.3
     - 6.6
     - 11.4
   * - build
     - 14.7
     - 14.5
     - 11.4
     - 11.3
   * - characterise
     - 142.2
     - 974.5
     - 398.7
     - 788.5
   * - build-tests
     - 151.4
     - 557.0
     - 305.0
     - 596.4
   * - signoff
     - 203.2
     - 1131.2
     - 537.8
     - 1023.7
   * - study-checks
     - 15.9
     - 72.8
     - 31.6
     - 58.3
   * - whole run
     - 542
     - 2783
     - 1301
     - 2499

On 2 cores the spec check took 379 s and the faults check 158 s of wall time, and no bench came near its 60 minutes.

With the counter block at its budget of 20 CPU-minutes, four cells come to 11 + 20 + 4 x 35.4 = 173 CPU-minutes and ten cells to 385. At 80% use of the cores that is 27 and 60.2 minutes on 8 cores, and 108 and 241 minutes on 2. Ten cells on 8 cores therefore pass the specification's 60 minutes, and the projection is on the pending list (``plan:budget:ci``). On 2 cores the measured run of one cell is within 60 minutes, and the projection passes them at the second drawn cell once the counter block is built (about 64 minutes). The characteriser and the build tests cost more per cell than the budget allows.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - bench
     - largest step
     - runs a corner
     - CPU seconds a run, typ and slow
   * - capture
     - 20 ps
     - one a cell
     - 8.3 and 9.6
   * - glitch
     - 20 ps
     - one a cell
     - 6.1 and 6.1
   * - power
     - 100 ps
     - one a cell, two kit flops
     - 42 and 43 a cell, 34 to 44 a kit flop
   * - paper_setup_hold
     - 10 ps
     - two a cell, two for the kit flop
     - 34 and 43 a cell run, 24 and 30 a kit flop run
   * - keeper
     - operating points
     - one a point, 20
     - about 2.3 a point

signoff runs the keeper command once for each corner, although it has ``no_corners``, so its cost counts twice. These figures come from the same CI run, with every stage's runs sharing the 8 cores, and signoff runs as many commands at once as there are cores, so a run's CPU time is higher than on a quiet machine.

Building
--------

Run every command from the root of the repository.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - command
     - does
   * - ``make``
     - hashes the committed views into build/committed_views.json, generates every drawn cell, writes its layout (GDS), CDL and LEF into build/, extracts it with ``signoff extract``, characterises it at typ and slow into build/lib/, writes its Verilog model from the typical Liberty, and lists the drawn cells in build/study/cells for the study benches. It leaves the committed views alone.
   * - ``make cell CELL=NAME``
     - generates the layout and CDL of one cell and lists it alone in build/study/cells, as the build of a planted fault does, so that the study benches run that cell alone until the next ``make``
   * - ``make views``
     - copies the built views over the committed ones in cdl/, lef/, lib/ and verilog/. Run it before you commit. CI never runs it.
   * - ``make datasheets``
     - writes one page a drawn cell into doc/datasheets/ from the committed Liberty and the report of the last ``signoff run``, which the page names. Run it after a finished signoff run, before you commit.
   * - ``make targets``
     - judges the targets of dotgen_ncdff_1 at typ and slow from the benches of the last ``signoff run``
   * - ``make test``
     - runs six stages in this order, each under ``python3 -m dotgen.stage``, which prints its wall and CPU time: unit (tests/unit), build (the hash of the committed views, then the generation and extraction of ``make``), characterise (the Liberty, the Verilog models and the cell list of the study benches, the rest of ``make``), build-tests (tests/build), signoff (``signoff run signoff/dotgen.toml``) and study-checks (tests/study). Every stage runs even when an earlier one has failed, and any failed stage fails the target. It then prints the open items. The three test stages run a pytest worker a core, and a test stage whose folder holds no test files fails. CI runs this target.

Sign-off
--------

The sign-off is ``signoff run signoff/dotgen.toml``. A whole run takes minutes, so you may want to start it in the background. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off.

Open items
----------

Open items are listed in signoff/pending, a row each, and CI prints the list after its run. Each cell that is not drawn has a ``plan:cell:NAME`` row, which stands for its views, benches and spec rows. The counter block and its bench have rows of their own until they are built. A row whose figure is measured and missed gives the figure, and a row whose reason starts with ``tool:`` names an item that signoff cannot judge as it stands, with the check that stands in for it. The Design review page lists the findings of the design review with the test or run that covers each.
