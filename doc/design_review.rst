Design review
=============

The table below holds the findings of the design review of the architecture and the findings made after it. Each row gives the failing case, its severity, the fix that was made to the design or the reason why none was made, and the test or run that covers it. Where that test or run belongs to a later issue, the row says so, and the item stays on the pending list in signoff/pending until it is built.

Finding A1 comes from a second review of the plan. Its cases were found by reading the circuit and have not been simulated. Findings B1 to B5 record the changes that drawing dotgen_ncdff_1 made to the architecture, with the case that each change answers or leaves open.

Findings C1 to C6 record the changes that compacting and sizing dotgen_ncdff_1 made to the architecture, sections Circuits and Drawing. Each was found by a run of the generator, the router or a bench, which the row names.

Findings L1 to L7 record what building the characteriser found and changed, against the architecture, sections Characterisation and Build and CI. Each was found by a run of the characteriser or of ``signoff run --only liberty,arcs``, which the row names.

Findings T1 to T9 record what building the study benches found and changed, against the architecture, sections Study and Planted faults. Each was found by a run of a bench under ``signoff sim`` or ``signoff run``, which the row names.

Findings U0, U1, U2, U4 and U5 come from the third round of the review (Design review of the architecture, section Third round: the budget per cell, one pin-and-function description per style, the locked goals), which read the changed sections Views, Study and Build and CI with the changed locked limits. U0 was found by a CI run and the others by reading. U3 belongs to the two-bit cell and comes with it; U4 came with the gated latch's benches. Findings M1 to M4 record what the work on the CI budget found, each by the run that the row names.

Findings D1 to D11 record what drawing and characterising dotgen_ncdffr_1 and dotgen_gdlhq_1 found, D1 to D10 each by the run that the row names and D11 by a 20 us transient of the extracted latch that is not one of the project's benches.

Findings S1 to S5 come from the second round of the review (Design review of the architecture, section Second round: sizing, compaction and the locked specification). It read the changed sections of the architecture and the locked limits in signoff/dotgen.limits.toml, with the measurements of dotgen_ncdff_1 at hand. Its cases were found by reading. The benches that answer them are written, except the counter bench, which waits for the counter block.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - The ihp-sg13g2 platform of ORFS takes its Liberty list from its own typical files and ignores ADDITIONAL_LIBS. Yosys then finds no Liberty for dotgen_ncdffr_1 and stops, and the block is never built.
     - high
     - The library's Liberty is passed in ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS.
     - A test that the synthesised netlist instantiates every drawn cell. It comes with the counter block, a later issue.
   * - R2
     - When ``make`` wrote into the committed folders before the sign-off ran, CI compared the rebuilt views with themselves and the rebuilt check could not fail. Datasheets were also written before the run whose figures they quote.
     - high
     - ``make`` writes into build/ only. ``make views`` copies the built views over the committed ones, and CI never runs it. A datasheet is written from a finished signoff run.
     - ``make`` hashes cdl/, lef/, lib/, verilog/ and doc/ into build/committed_views.json before it builds, and tests/build/test_committed_untouched.py checks, in the same tree after the build, that they are unchanged (tests/unit/test_snapshot.py holds the hash to its cases). ``make datasheets`` writes each page from the committed Liberty and the report.json of a finished signoff run, whose verdict the page quotes, and tests/unit/test_datasheet.py checks that a missing report or Liberty fails.
   * - R3
     - A transistor-level run of the 16-bit counter over 256 cycles takes far too long for the CI budget, and the bench needs several such runs. Started from reset, bits 9 to 15 do not switch within 256 cycles anyway.
     - high
     - The counter bench runs 32 cycles at a 50 ps maximum step, which cover bits 0 to 4. Bits 5 to 15 are added from the per-cell charge lines, and the report says which part was simulated and which was added.
     - The CPU time that the counter bench prints and its comparison with the per-cell sum. Both come with the counter block, a later issue.
   * - R4
     - The hand checks were set against quantities that they do not predict. The C·V of the CLK gates was compared with the idle VDD charge, which is set by coupling and leakage instead, and the counter's sum of flop charges left out the increment logic.
     - medium
     - Each hand check is paired with the quantity it predicts, as listed in the architecture, section Study. The counter's sum includes the logic cells.
     - For the power bench, tests/unit/test_study_power.py (test_pin_agreement_catches_a_factor_of_two) holds the comparison of the idle CLK pin charge with the C·V of the CLK gates and wiring to 40%, with cases at twice and at half the hand figure that must fail. tests/study/test_power_checks.py applies it to every signoff run (2.165 against 1.925 fC at typ and 1.922 against 1.687 fC at slow in the CI run of commit c35e262). The counter's hand check comes with the counter bench, a later issue.
   * - R5
     - A planted fault patched the circuit description, but the layout was drawn from a plan that carried nets of its own. The CDL and the layout then disagreed, LVS failed and the extracted cell was still gated, so the fault was only caught as a crash.
     - high
     - The circuit description is the only source of connectivity. The plan orders devices by name and holds no nets. The build of a fault regenerates only the patched cell with ``make cell CELL=NAME``.
     - tests/build/test_patched_description.py applies a test patch that joins the source of MP_cmp to ``ckgb`` in the description, rebuilds the cell in a copy of the project with ``make cell CELL=dotgen_ncdff_1``, and checks that both the CDL (the line of MP_cmp) and the drawn Metal1 and Cont layout of dotgen_ncdff_1 change. LVS of the built cell is signoff's lvs check in every CI run (35 devices and 5 ports matched in the CI run of commit c35e262). The planted fault comp_pmos_short is built the same way for its two [[fault]] entries (finding T5).
   * - R6
     - The configuration listed all ten cells, while the routed block must use every listed row cell as drawn. With most cells not yet drawn, either ORFS stopped for lack of views or the routed check failed, and the first release could not pass.
     - high
     - Only drawn cells enter the signoff configuration, the Liberty and the block. Each cell that is not drawn has a ``plan:cell:NAME`` row on the pending list.
     - tests/unit/test_signoff_config.py checks that the signoff configuration lists exactly the cells marked as drawn in cells.toml. The routed check comes with the counter block, a later issue.
   * - R7
     - The keeper margin was to be set at ss and 125 C only. The NMOS keeper grows stronger when cold, so at -40 C, and worst at fs, it can overpower a pull-up stack of three PMOS, and the flop never opens.
     - high
     - The keeper bench covers tt, ss, ff, sf and fs at -40 C and 125 C, at 1.08 V and 1.32 V, with mismatch. It requires the stack current to be at least twice the keeper current at every point, on the plain cell and on the reset cell.
     - The keeper bench and its row keeper_ratio in every signoff run. In the CI run of commit c35e262 the least ratio was 2.257, the pull-up over the keeper NMOS at fs, -40 C and 1.08 V (seed 17, sample 10), no sample of the 2,000 fell below 2, and the row was met. The reset cell's stack is measured once dotgen_ncdffr_1 is drawn, which is a ``plan:cell:`` row on the pending list.
   * - R8
     - The second catch of the planted fault counted transitions of the internal net ``ckg``. Under a layout fault a bench can only probe nets labelled in the top cell, so that run proved nothing. A comparison of idle charge with the kit flop is no backstop, because an ungated cell lands close to the kit flop.
     - high
     - A spec row limits the idle VDD charge of each gated cell to 2 fC per cycle, which the ungated fault is expected to exceed, and the fault's entry points at that row. The glitch entry is kept as specified.
     - The power bench's row idle_vdd_charge, met in the CI run of commit c35e262 at 0.0124 fC (typ) and 0.0233 fC (slow). The planted fault comp_pmos_short has two [[fault]] entries in signoff/dotgen.toml. In the same run, comp_pmos_short_idle_charge, which points at idle_vdd_charge, caught it at 41.6 fC (typ) and 37.9 fC (slow). comp_pmos_short_glitch, which points at glitch_false_captures, missed it with 0 false captures at both corners, and this miss is listed on the pending list as ``dotgen:faults:comp_pmos_short_glitch`` (finding T5).
   * - R9
     - Hold depends on the state of the gating. With Q different from D the master closes one inverter delay after CLK rises and hold is positive. With Q equal to D the gating sleeps and hold comes out strongly negative. A search from the wrong state writes a hold that lets a wrong capture pass STA.
     - high
     - Every constraint is searched from both states of the gating, and the worse result is kept.
     - tests/unit/test_characterise.py, whose worst-of-two pick is tested with unequal values in both orders, and the setup and hold items of signoff's arcs check, which find the cell working at each table value and failing 30% short of it. The search is described in the user guide, section Timing views.
   * - R10
     - Characterising ten cells at two corners needed far more runs than the budget allowed, and the times given for 8 and for 2 cores contradicted each other.
     - high
     - A bisection stops when its bracket is narrower than the larger of 2 ps and 3%, after five steps at most. The nine slew pairs of a table share one deck. The budget is stated in CPU-minutes.
     - The characterise stage of ``make test``, which prints its wall and CPU time, and the cost table in the user guide, section Timing views. The search was changed again by L1.
   * - R11
     - CI on 2 cores ran far past its time, because each fault rebuilt and recharacterised all ten cells and the benches ran long.
     - high
     - The build of a fault regenerates one cell. The capture bench runs 24 cycles that cover every case, and the power bench runs 16. If CI on 2 cores still exceeds 60 minutes, the measured time goes on the pending list and no check is dropped.
     - ``make cell CELL=NAME``, which the build of a fault uses, and the stage times that CI prints. In the CI run of commit c35e262 on 8 cores, ``make test`` took 502 s of wall time, the spec check, which runs the benches, 105 s and the faults check 102 s. The user guide, section Cost, gives the 2-core run of commit bac4ce4, which took 21.7 minutes.
   * - R12
     - The idle peak VDD current of a gated cell is gate coupling at the clock edge and grows with the edge rate. With an ideal source, the edge chosen for the bench decided whether the cell beat the kit flop.
     - medium
     - CLK and D reach the cell through a kit sg13g2_buf_2 on a supply of its own. The edge at the cell is then a real buffer's edge, and the pin charge is measured apart from the cell's VDD.
     - The power bench and its rows peak_current_ratio and idle_charge_ratio, both met in the CI run of commit c35e262 (0.604 and 0.096 at typ, 0.598 and 0.096 at slow, each at most 1).
   * - R13
     - The two-flop method of the paper New Clock-Gating Techniques for Low-Power Flip-flops, section 4, finds the point of failure, while the Liberty constraint allows a 10% push-out of clock-to-Q. On the kit flop the two differ by more than the bench allows, and a correct cell would fail.
     - high
     - The two-flop bench counts a clock-to-Q more than 10% above its long-offset value as a failure, as the characteriser does. A hold trial is measured against a reference pair of flops in the same deck, whose D2 does not make the late change, so that the reference sees the same clock shape and gating state (finding D8).
     - The paper_setup_hold bench, whose trials use this criterion, and its rows. In the CI run of commit c35e262 setup_hold_agreement was met at 0.467 (typ) and 0.513 (slow), against at most 1, and setup_ratio was missed at 3.063 (typ) and 2.914 (slow), against at most 2. setup_ratio is open on the pending list as ``dotgen:spec:setup_ratio`` (findings C5 and U0).
   * - R14
     - If the comparator fed the inverted input ``db`` into an XNOR, ``compb`` would be high while D differs from Q, and the cell would never load a new value.
     - low
     - The nets are named in the design, and ``compb`` is XOR(``db``, Q).
     - tests/build/test_capture_hold.py, a short ngspice run of the extracted dotgen_ncdff_1 at typ that captures a 0 and a 1 and holds each of them, and the capture bench's row capture_errors, 0 at both corners in the CI run of commit c35e262.
   * - R15
     - During reset the slave is open while its pull-down acts, and it fights the master's output for about two gate delays until the master flips.
     - low
     - None is made, because the fight is transient and ends in the right state. The architecture, section Reset, states it.
     - The reset cases of the capture bench on dotgen_ncdffr_1, which is a ``plan:cell:`` row on the pending list. Both are later issues.
   * - A1
     - The ungated reset flop shorts its D driver to ground throughout reset. dotgen_tgdffr_1 has the same NMOS reset as the gated cells but no gating to close. With RESET_B low, CLK low and D high, the open transmission gate of the master lets the D input inverter fight the reset pull-down for as long as reset lasts. If the driver wins, a rising CLK during reset passes a 1 towards Q.
     - high
     - The reset is built into the master's loop, with a NAND or NOR gate in place of an inverter, or the D input stage is switched off while RESET is asserted. The power bench gains a row for the static supply current in reset at every value of CLK and D.
     - Not built yet. dotgen_tgdffr_1 is a ``plan:cell:`` row on the pending list and carries this rule.
   * - B1
     - The static CMOS comparator of eight transistors needs both D and db, and both Q and its inverse, on the PMOS and on the NMOS side of four split gate columns. In the 3.78 um row its nets could not all be routed beside the latches' clocks.
     - medium
     - The comparator is a transmission-gate selector that passes db while Q is low and its inverse dbb, from an inverter of its own, while Q is high, so compb = XOR(db, Q) as before with six transistors. D now drives one inverter only. The selector's output can glitch while Q and its inverse s2 switch, but they switch only after a rising CLK, while the CLK PMOS of the pull-up is off, so the glitch cannot reach ``ckgb``.
     - signoff's logic check of the extracted cell at typ and slow, tests/unit/test_circuit.py (a switch-level check of compb for every D and Q, with a planted swapped gate), and tests/build/test_capture_hold.py.
   * - B2
     - On a grid of 0.41 um columns and five channel tracks, the generator's router could not join every net of dotgen_ncdff_1 on poly and Metal1 alone. A cell that used Metal2 inside would take Metal2 tracks from the block's router.
     - medium
     - The columns are 0.48 um apart, so that poly pads on neighbouring columns keep Gat_b, and the channel holds six tracks. The plan adds two spare columns, one in the comparator and one between the output fingers. The cell uses poly and Metal1 only, at the price of width (B4).
     - signoff's drc, lvs and lef checks, and tests/unit/test_plan.py.
   * - B3
     - Every device is drawn 0.30 um wide, the narrowest Activ that holds a contact, to leave room for the channel tracks. The latches and the gating are weaker than with the kit's 0.42 um devices, and the output stage is two fingers on each side.
     - low
     - Kept, because the keeper bench and the capture bench, which set the sizes, pass on them.
     - signoff's logic check at slow, 1.08 V and 125 C, and the rows keeper_ratio (2.257 with mismatch) and capture_errors (0 at both corners) in the CI run of commit c35e262. Under mismatch at slow, the capture after a low phase as short as the Liberty's min_pulse_width fails in 6 of 24 samples (finding M2).
   * - B4
     - dotgen_ncdff_1 was 69 sites wide (125.2 um2) at commit 5973087, against about 31 in the architecture's estimate and 29 for sg13g2_dfrbp_1 (52.6 um2). The router works on a grid of 0.48 um columns, each transmission gate takes a column for each side, the plan adds two spare columns, and the keeper NMOS is 5 um long (B5).
     - medium
     - Not fixed. The width is printed on every build and stays on the pending list.
     - The pending row ``plan:layout:width:dotgen_ncdff_1`` and the width target of tests/build/test_layout_sizes.py. Compaction has since brought the cell to 48 sites (finding C2).
   * - B5
     - With 0.30 um devices and a 1 um long keeper NMOS, the keeper of ``ckgb`` was stronger than the two PMOS of the pull-up at cold corners. A DC probe at ``ckgb`` = VDD/2 gave a pull-up to keeper ratio of 0.73 at fs, -40 C and 1.08 V, and the extracted cell never captured a 1 there, nor at ss, -40 C and 1.08 V. signoff's logic check runs at typ and slow only, so it passed.
     - high
     - The always-on keeper NMOS is 5 um long and the keeper PMOS stays 1 um long, so the CLK devices keep their size. The probe, now ``python3 -m dotgen.bench keeper_dc --sweep``, run at commit 5973087, gave a worst ratio of 2.31 (fs, -40 C, 1.08 V) for the pull-up against the keeper NMOS and 8.66 for the CLK NMOS against the keeper PMOS, over tt, ss, ff, sf and fs at -40 C and 125 C and 1.08 V and 1.32 V, without mismatch. The extracted cell captured and held every value of the capture deck at fs, -40 C and 1.08 V, and in a one-off run of the same deck at six more of those corners. The long gate on VDD costs standing current. With CLK stopped the cell of that commit drew 1.3 to 1.5 nA at typ, against 0.4 to 0.7 nA for sg13g2_dfrbp_1. Finding C3 later set the keeper lengths anew.
     - tests/build/test_capture_hold.py runs the capture deck on the extracted cell at fs, -40 C and 1.08 V, and shows that a copy with the 1 um keeper fails there. tests/build/test_keeper_dc.py runs the probe and shows that a 1 um keeper falls below 2. The keeper bench adds mismatch, and its row keeper_ratio was met at 2.257 in the CI run of commit c35e262.
   * - L1
     - The search of the architecture puts the nine slew pairs of a table in one deck and tries 16 offsets in successive cycles of one transient. Every pair then waits on the period of the slowest ramp, and a first version that did so, with constraint slews up to 1.263 ns, took 1394 CPU seconds for dotgen_ncdff_1 at both corners (build/characterise, 8 jobs), against the 180 CPU seconds a cell that the budget of Build and CI allows.
     - high
     - Slew pairs are grouped by their slower ramp and each group has a slot period of its own. A search tries six offsets and then halves its bracket up to six times. The second gating state is tried once at the first state's result and searched only where it fails. The constraint and pulse slews stop at 0.6408 ns, and the delay decks are split into heavy, light and power decks with their own periods and steps. The same cell then took 1167 CPU seconds on 8 cores and 876 on 2, still five to six times the share planned, so ten cells need about 150 to 200 CPU minutes rather than 30. CI characterised twice, once more in a copy that tests/build/test_committed_untouched.py built, until that test compared a hash of the committed views taken before the build in the same tree.
     - The characteriser's last line and the stage times that CI prints. The cost table in the user guide, section Timing views, gives the runs on 8 and on 2 cores.
   * - L2
     - The leakage read 10 ns after the last edge was 2.4 times the value at rest. signoff's arcs check, which takes leakage from an operating point, failed three states at each corner (2133 pW against 909 pW, typ, !CLK&D&Q).
     - medium
     - Each state is held for 2 us at a 5 ns step and the supply current is averaged over the last 100 ns. The three states agree within 2% after the change.
     - The arcs check's leakage items, and the DC comparison in tests/build/test_liberty_checks.py
   * - L3
     - Hold grows steeply with the CLK slew when the gating is awake. At D slew 0.0186 ns and CLK slew 0.6408 ns the hold of a falling D is 348 ps at typ and 420 ps at slow in the committed Liberty, where sg13g2_dfrbp_1 has 70 to 135 ps in the kit's Liberty. The CLK PMOS of the ``ckgb`` pull-up stays on until CLK is near VDD less its threshold, so the master stays open well past the 50% point of a slow edge.
     - medium
     - None within this issue. The Liberty gives the hold as measured, so a block's timing sees it, and a clock tree with sharp edges avoids it. A stronger CLK NMOS against the pull-up would shorten it, at a cost in idle CLK charge.
     - The hold tables of lib/, and the hold items of the arcs check, which find the cell working at the table's hold and failing 30% short of it
   * - L4
     - With D equal to Q, the CLK rise and fall energies nearly cancel (-1.0 fJ and +1.0 fJ at typ in the committed Liberty, the supply taking back on the rise the charge that the CLK gates couple into it). signoff's energy check compares their sum, which is near zero, so a factor of 2 in either edge would pass it.
     - medium
     - Each edge is compared on its own with a power run at one point in tests/build/test_liberty_checks.py. That comparison found the two idle states 40% apart, and the idle energies short of the charge that settles after each edge, because the current read 1 ns after an edge was taken off as leakage. The CLK power now has a state for each level of D and Q, awake or asleep, D power has one for each level of CLK and Q, and every energy takes off the cell's mean leakage from the leakage deck.
     - tests/build/test_liberty_checks.py
   * - L5
     - A run whose stop time lay on the 10 ps print grid ended with a timestep too small at its last point, in one of the slow delay decks, each time it was run.
     - low
     - The stop time is rounded up to 0.1 ns and moved 3.7 ps off the grid.
     - Every characterisation in CI, which fails on any ngspice error line
   * - L6
     - The constraint and pulse tables stop at a slew of 0.6408 ns, while the kit's reach 2.5074 ns, so STA extrapolates a slower edge.
     - low
     - Kept for cost (L1). The delay, slew and power tables reach 2.5074 ns.
     - The tables of lib/, which signoff's liberty and arcs checks read
   * - L7
     - A pulse on D while CLK is low wakes the gating, and when D comes back the keeper holds ``ckgb`` high until the next rising edge of CLK. That edge then takes about 22 fJ more than an idle edge at typ, and no table holds it, because a ``when`` can only name pins. The same pulse while CLK is high leaves a floating node of the pull-up stack to be charged again at the next falling edge, about 0.1 fJ.
     - low
     - None within this issue. Such a pulse is a glitch on D, and its cost shows in the glitch and power benches. The energy could be added to the return of D with CLK low, at the cost of a deck with a CLK edge after each D pulse.
     - tests/build/test_liberty_checks.py, which keeps the case as a strict xfail with its measured energy (0.021 pJ with D = Q = 0 and 0.020 pJ with D = Q = 1 at typ, from the energy run of the CI run of commit c35e262), and the pending row ``plan:view:liberty_energy``
   * - D1
     - At slow, after a fall of D 1.25 ns before GATE falls, the latch closed itself through two 0.30 um PMOS in series, and ``ckg`` fell 51 ps after GATE had closed the latch. The capture bench counted three latches left open (``signoff run`` of the tree committed as a84607c, capture_errors 4 at slow).
     - high
     - MP_xd and MP_xq are 0.60 um. The router needs a seventh spare column, and the latch is 32 sites wide where it was 30. At slow it now closes itself 184 ps before GATE falls after a fall of D, and 211 ps after a rise.
     - capture_errors at both corners (race_margin_ps 157.1 at typ and 275.0 at slow under ``signoff sim``), and tests/cases/benches/gdl_function.sp
   * - D2
     - The capture bench sought a latch's self-close from the previous closing edge, so a latch left open took its fall at the next GATE edge as a self-close, measured against a storage node that had not moved (race margin -4237 ps in the same run).
     - medium
     - The search starts at the opening edge before each closing edge.
     - tests/unit/test_study_capture.py, cases latch_no_close_then_close and latch_no_close_twice, which fail on the old code
   * - D3
     - The glitch bench stopped with an error when a 400 ps pulse of D in the latch's open phase did not reach Q, but the extracted latch's D to Q delay at slow is 515 to 677 ps, so a working latch failed (same run).
     - medium
     - A pulse in the open phase is never a false capture; how far it moved Q is printed as least_open_swing_q, a figure and not a gate. Transparency is the capture bench's to show.
     - tests/unit/test_study_glitch.py
   * - D4
     - The third PMOS of the reset cell's pull-up stack left a ratio of 1.64 over the plain cell's keeper NMOS at fs, -40 C and 1.08 V, with mismatch.
     - high
     - The reset cell's keeper NMOS is 3.5 um long, against 2.5 um in the plain cell.
     - keeper_ratio, 2.113 at its worst point in the signoff run of commit 25bc4cc
   * - D5
     - Extraction writes the internal net ``RESET`` as ``reset``, and the keeper bench's check of the extracted devices compared net names exactly, so it refused a correct reset cell.
     - medium
     - The check reads extracted nets in any case and names them as the description does.
     - tests/unit/test_study_keeper.py (test_extracted_net_in_lower_case_matches, test_extracted_net_of_another_name_differs)
   * - D6
     - The two-flop bench's first setup bracket ended at the path delay plus 1.6 times the clock-to-Q, which allowed a setup of only 695.8 ps for the reset flop at typ, whose setup is 750.9 ps; every trial failed and the search closed unbracketed.
     - medium
     - The first trial is the bracket's far end; if it fails, the far end moves out to the long period, which every search passed, before bisection. The figures of the other cells are unchanged.
     - tests/unit/test_study_paper_setup_hold.py, with setups just inside and past the old far end and the long period
   * - D7
     - Under mismatch at slow (24 samples, seed 60391), 11 samples of the reset flop give 1 or 2 capture errors, where the nominal run gives none.
     - medium
     - None yet. It is listed with finding M2 on the pending list as ``plan:view:min_pulse_width``; which edges fail has not been read from the waves.
     - tests/build/test_capture_mismatch.py, a strict xfail for dotgen_ncdffr_1
   * - D8
     - The two-flop bench took its hold reference clock-to-Q from the long-period run, with the gating 0.70 ns into its wake-up, while its trials ran with the gating fully awake. The reset flop's gating wakes through three PMOS in series, so its trials started 6% above the reference and its D-fall hold read 94.4 ps at typ and 182.0 ps at slow, against 58.8 and 132.1 ps in its Liberty (setup_hold_agreement 3.56 and 3.78, ``signoff run`` of the working tree with the reset flop drawn).
     - high
     - Each flop's hold trial is judged against a reference pair in the same deck, with the same clocks, buffers and load, whose D2 keeps its level; the fail end of the first bracket is tried too. The reset flop's D-fall hold is then 61.8 and 131.8 ps, and dotgen_ncdff_1's holds move by 1.4 ps or less (``signoff sim`` of the bench on the same cells).
     - tests/unit/test_study_paper_setup_hold.py (test_control_hold_of_a_slowly_waking_gating, which gives 94.0 ps against the old reference and 64.9 ps against the new, true hold 63.5 ps), and setup_hold_agreement in the signoff run of commit 25bc4cc
   * - D9
     - The characteriser's hold slot gives a flop's gating about 0.9 ns of low phase at typ and 1.35 ns at slow before the edge, and the reset flop's gating is not fully awake by then; with the gating fully awake its D-fall hold is 3 to 7 ps larger.
     - low
     - Every hold of a flop is tried once more after a low phase of 1.6 ns at typ and 2.6 ns at slow, paired with a try in its own slot, and searched there where only the long phase fails. The reset flop's D-fall hold in the Liberty went from 58.8 to 64.4 ps at typ and from 132.1 to 138.3 ps at slow; one hold of dotgen_ncdff_1 moved from -52.90 to -51.97 ps (typ, slews 0.174 ns), a point that lies at the search's resolution.
     - tests/unit/test_characterise.py (the long-slot try and the larger value kept in both orders)
   * - D10
     - The planted fault comp_pmos_short leaves the CLK PMOS alone in the pull-up, so the cell is an ungated flop and the glitch row cannot fail. A second planted case, ck_pmos_short, shorts the CLK PMOS instead, so that compb alone pulls ckgb up and the gating follows D.
     - medium
     - ck_pmos_short is a [[fault]] entry that expects glitch_false_captures to fail. The patched cell misses its first capture to 0, so the glitch bench stops with an error rather than counting false captures, and signoff counts that as no catch; the miss is on the pending list as ``dotgen:faults:ck_pmos_short_glitch``. The design is not changed so that the entry catches it.
     - the faults check, entry ck_pmos_short_glitch (``signoff run signoff/dotgen.toml --only faults`` on the tree after commit 4fbd209)
   * - D11
     - With GATE low at typ, dotgen_gdlhq_1's supply current still changes after the characteriser's 2 us hold, as the complex gate's inner nodes settle through leakage.
     - low
     - None, no leakage limit; noted in the user guide.
     - no test
   * - U0
     - The locked goals named paper_setup_hold.setup_ratio and power.alpha_lim, figures that a bench prints. signoff's goals check reads only the figures of the run (spec rows and cell figures), so both goals ended in an error on every run, whatever the cell measured.
     - high
     - Both are [[spec]] rows of the locked limits, setup_ratio at most 2 and alpha_lim a stretch row that gates nothing. The project's stand-in rows goal_* and their ``tool:`` rows on the pending list are gone, and ``dotgen:spec:setup_ratio`` stands there with its figure (3.06 at typ, 2.91 at slow).
     - The rows setup_ratio and alpha_lim in every signoff run (the spec check of ``signoff run signoff/dotgen.toml`` on commit bac4ce4 judged setup_ratio at both corners and printed alpha_lim 0.444 and 0.439), and tests/unit/test_signoff_config.py (test_configuration_holds_no_spec_row_of_its_own).
   * - U1
     - The first budget table gave 111 and 228 CPU-minutes for four and ten cells but 15 and 30 minutes on 8 cores, which needs 100% use of the cores, and its per-cell rows lay below the measured costs. Fan-out saves wall time, not CPU time.
     - high
     - The user guide, section Cost, keeps the measured fixed part and part per cell of each stage from one named CI run, beside the architecture's budget, and projects four and ten cells on 8 and on 2 cores at 80% use. A projected ten-cell CI over 60 minutes on 8 cores, or a 2-core CI over 60 minutes, goes on the pending list with its figures.
     - The stage times that CI prints, the guide's cost table, and the 2-core CI run that it names.
   * - U2
     - One deck per cell renames the bench (power_dotgen_ncdff_1), so every locked row that names ``power`` fails as missing, and a kit flop run apart from the cells leaves no run that prints both sides of a ratio. A fault that reruns the whole bench costs ten times more at ten cells.
     - high
     - Each locked bench is one command bench under its locked name, ``python3 -m dotgen.study run BENCH``, which runs one ngspice job a listed cell (a cell and D edge for paper_setup_hold, a point for keeper) and the kit flops once a corner, in parallel, and computes the worst and the ratios itself. The benches read the cells to run from build/study/cells, which ``make`` writes with every drawn cell and a fault's ``make cell CELL=NAME`` with the patched cell alone.
     - The locked rows in every signoff run, the faults check's time (106 s of wall time for both entries in the 8-core CI run of commit bac4ce4, 158 s on 2 cores), and the unit tests of each bench's ``run`` and of the cell list (tests/unit/test_study_*.py).
   * - U4
     - Two gated latches in the two-flop circuit measure against the opening edge while their Liberty setup is to the closing edge, so setup_hold_agreement fails for a correct latch by about one high phase, and a 400 ps glitch in the transparent phase must reach Q.
     - medium
     - Each style's pin and function description (dotgen/circuits/function.py) names its launching and closing edges and the phase in which D is ignored, and the characteriser, the writers and the benches read it. For a latch the paper_setup_hold bench launches from sg13g2_dfrbp_1 and sweeps against the closing GATE edge, comparing with the Liberty's setup_falling and hold_falling; the glitch bench puts its glitches in the opaque phase, does not count a 400 ps pulse in the transparent phase as a false capture, and prints how far it moved Q (least_open_swing_q; at slow the extracted latch's D-to-Q delay of 515 to 677 ps is longer than the pulse); the capture bench checks the self-closing race.
     - tests/unit/test_function.py (test_edges, test_timing_types), and the latch cases of tests/unit/test_study_capture.py, test_study_glitch.py and test_study_paper_setup_hold.py, including a deck that sweeps the opening edge, which must fail, and the study rows of dotgen_gdlhq_1 in every signoff run.
   * - U5
     - On 2 cores, a bench that fans out to ten cells inside one run needs about 1,900 s, past signoff's default 30 minutes for a run, and its rows fail on the time-out.
     - medium
     - Each command bench sets ``minutes = 60`` in signoff/dotgen.toml. At ten cells the longest, paper_setup_hold, needs about 1,100 CPU seconds a corner (two runs of about 50 CPU seconds a cell and D edge), and signoff runs one command a core, so it ends in about 20 minutes on 2 cores.
     - The spec check of the 2-core CI run of commit bac4ce4 (``taskset -c 0,1``), which ran every bench at both corners in 379 s of wall time, and the guide's cost table, which projects ten cells.
   * - M1
     - The capture bench, run with 24 mismatch samples at slow (``signoff sim signoff/dotgen.toml capture --corner slow --samples 24 --seed 60391``), could not judge 2 of the 24 samples, because the kit buffer's mismatch stretched the short CLK phase at the pin to 576.8 and 578.3 ps against the Liberty's 570.5 ps, past the bench's 5 ps tolerance.
     - medium
     - Each capture run makes a first pass up to the last short phase, measures each short phase at the pin and moves its opening edge by its error (``alterparam``, ``reset``) before the full run, and the tolerance is 1 ps. The same command then judged all 24 samples, every phase within 0.1 ps of the Liberty's.
     - tests/build/test_capture_mismatch.py (test_every_sample_judged), which runs that command in every CI run.
   * - M2
     - In the same 24 samples at slow, 6 miss the capture after a low CLK phase as short as the Liberty's min_pulse_width (samples 2, 4, 8, 13, 14 and 24 of seed 60391, at edge 12, and sample 14 also at edge 15). The untrimmed bench missed in the same samples. With the phase 20 ps longer 2 still miss, and with 50 ps longer none.
     - high
     - None yet. The characteriser searches the width without mismatch, so the Liberty's low min_pulse_width has no margin for it, and STA would accept a phase that a quarter of these samples fail. The fix belongs to the characteriser, and the miss is on the pending list as ``plan:view:min_pulse_width``.
     - tests/build/test_capture_mismatch.py (test_capture_errors_hold_at_every_sample), a strict xfail until the Liberty holds.
   * - M3
     - Once each run of paper_setup_hold holds one cell and D edge, the cycles that set the state follow that run's own setup search, and the other D edge passes through them. Against the one deck of the signoff run of commit 872520b, the kit flop's hold at D rise moved 2.3 ps at typ, and disagreement went from 0.356 to 0.467 at typ (0.467 again in the CI run of commit c35e262) because a hold of dotgen_ncdff_1 moved 1.2 ps under its 10 ps tolerance.
     - low
     - Kept. The other edge's state cycles passed with at least 30 ps of margin in the runs made up to commit 2773b6a, a margin that the bench does not print, and a miss fails the run as a trial that did not start (``broken_trials``). The 2 ps reference of the deck's step was made on the one-deck form and has not been made again.
     - The broken_trials figure of every run (0 in the CI run of commit c35e262), and tests/unit/test_study_paper_setup_hold.py, which checks that each run's state period follows its own setup search.
   * - M4
     - On the schematics at slow (``signoff sim signoff/dotgen.toml paper_setup_hold power --schematic`` on commit bac4ce4), the hold search of sg13g2_dfrbp_1 at D rise never brackets. Every trial up to the far end of its first bracket, 442 ps of skew (the path delay plus 0.15 times the clock-to-Q plus 25 ps), passed, and the bench stopped with unbracketed_hold_d_rise_dfrbp_1. On the extracted cells the same search brackets at both corners. The one-deck form of the bench, at commit 8499d58, fails the same way on the schematics, so the split into runs did not cause it.
     - low
     - None yet. The first hold bracket assumes that the hold lies within 0.15 times the clock-to-Q and 25 ps of the path delay, which the kit flop's schematic at slow does not meet. The bench fails loudly rather than print a figure, and signoff runs it on the extracted cells only. The pre-layout figures of the Benches guide give typ alone for the two-flop targets.
     - The run above, named in the Benches guide, section Figures before layout. No test holds it yet.
   * - S1
     - The budget in CPU-minutes was set from the simulation rate of a quiet machine. One extracted flop with its two buffers runs about ten times slower under full load (the architecture, section Build and CI), and at that rate the constraint searches from both states of the gating, the power runs at five activities and the benches of release 1 come to about three times the 480 CPU-minutes that 8 cores give in 60 minutes. Even at the quiet rate, release 1 comes close to that limit.
     - high
     - Each bench's share of the budget is kept in simulated flop-nanoseconds at a measured rate. The maximum step of every deck is chosen against a reference run at 2 ps, the search brackets are shortened, and the kit flops are simulated once for each corner rather than once for each cell.
     - ``make test`` runs each stage under ``python3 -m dotgen.stage``, which prints its wall and CPU time (tests/unit/test_stage.py), and the study benches print the CPU time of every run. The user guide, section Cost, splits the CI run of commit bac4ce4 into a fixed part and a part a cell (finding U1). The step of each deck was chosen against a 2 ps run (Benches guide and user guide, section Timing views). No check fails when the budget is exceeded; the projection of ten cells is on the pending list as ``plan:budget:ci``.
   * - S2
     - The two-flop bench of the paper New Clock-Gating Techniques for Low-Power Flip-flops, Figure 11, ran at 50% duty. The second flop's D then changes while CLK is high, so its gating wakes only when CLK falls, and the shortest period is the larger of the path delay plus setup and twice the low pulse width. With the setup of 958 ps that the second round worked from, the disagreement figure is at least 3.2 at typ and 3.7 at slow, so the row fails for a reason that is not setup.
     - high
     - The bench holds the high phase of the clock shorter than the path delay while it sweeps the period. The second flop's D then changes in the low phase, and the shortest period measures setup. The result at 50% duty is printed beside it. Setup over that of sg13g2_dfrbp_1 is a locked goal of at most 2.
     - The paper_setup_hold bench and its rows setup_hold_agreement and setup_ratio in every signoff run. In the CI run of commit c35e262 setup_hold_agreement was met at 0.467 (typ) and 0.513 (slow), against at most 1. setup_ratio was missed at 3.063 (typ) and 2.914 (slow), against at most 2, and is open on the pending list as ``dotgen:spec:setup_ratio``.
   * - S3
     - No sign-off row held the keeper margin, and spec rows run only at typ (tt, 25 C) and slow (ss, 125 C). A keeper sized to a ratio of 2.0 at the slow corner keeps only about 1.1 at fs and -40 C, where the first design of R7 never opened, and every row would still pass.
     - high
     - The keeper bench is a command bench with no_corners. It runs tt, ss, ff, sf and fs at -40 C and 125 C and at 1.08 V and 1.32 V, with mismatch from fixed seeds, on every cell with a keeper. The locked row keeper_ratio holds its least ratio at 2 or more. The architecture, section NC2MOS gating, describes the bench.
     - The keeper bench and its row keeper_ratio in every signoff run. In the CI run of commit c35e262 the least ratio with mismatch was 2.257 (fs, -40 C, 1.08 V), against 2.480 at the same point without mismatch, and the row was met. The probe ``python3 -m dotgen.bench keeper_dc --sweep`` runs the same 20 points with nominal devices (tests/build/test_keeper_dc.py).
   * - S4
     - The charge read on the supply of the CLK buffer holds the buffer's own charge, several times the charge that the pin takes. The C·V hand check of the gates on CLK then fails on a correct bench, and the idle charge ratio to sg13g2_dfrbp_1 reads 0.5, 0.1 or 0 depending on how the pin charge is taken.
     - medium
     - The clock-pin charge is the current into the pin integrated while it flows into the pin, as the locked row idle_charge_ratio states, and the buffer's supply is not used for it. The idle VDD charge is compared with the leakage current times the period and with a run at a finer time step. The architecture, section Study, pairs each hand check with its figure.
     - The power bench measures the pin charge this way, and tests/study/test_power_checks.py holds its idle CLK pin charge to within 40% of the C·V of the CLK gates and wiring at both corners, from the signoff run. The idle VDD charge was compared once with a run at 2 ps (finding T7). The idle_charge deck, which held the leakage figure, is gone, because the power bench measures the idle charge.
   * - S5
     - The counter row judged charge alone. A counter whose gated bits never toggle draws less charge than a working one and passes by a wider margin. The power bench at activity 1 had the same gap.
     - medium
     - The counter bench checks the count after every edge, and the power bench checks every capture. Each prints its error count, which the locked rows counter_count_errors and power_missed_captures hold at 0. The architecture, sections Study and Counter block, describes both benches.
     - For the power bench, its missed_captures figure, over every flop and edge with the kit flops included, and the row power_missed_captures, met at 0 at both corners in the CI run of commit c35e262. The row counter_count_errors waits on ``dotgen:spec:counter_count_errors``, because the counter bench waits for the counter block.
   * - C1
     - At the contacted gate pitch of 0.51 um that the architecture, section Drawing, gives, a contact column stands 0.255 um from each gate. A via on a contact column then comes too near the poly of the gates beside it (Gat_b), and a wire on a gate column too near the contact pads (M1_b), so no net can change layer between two columns. The router left tens of clashes on every plan tried at that pitch.
     - high
     - Routing columns stand at least 0.395 um apart, the distance at which a via keeps Gat_b and M1_b from a wire of another net in the next column. A shared node with a contact therefore puts its two gates 0.79 um apart. Series gates whose node leaves nowhere stay 0.31 um apart, with no column between them.
     - tests/unit/test_plan.py (test_contacted_node_at_slot_pitch, test_uncontacted_node_at_gate_pitch), and the drc and abutment checks of ``signoff run signoff/dotgen.toml``
   * - C2
     - A layout in two diffusion rows joins each P contact to its N contact, and each P gate to its N gate, with a wall across the channel, one every 0.4 um. A net that runs along the cell must change layer at every wall, and no via fits between a poly wall and a Metal1 wall. At 37 sites (the plan without spare columns) the router left about 50 clashes, so the cell is 48 sites wide with six spare columns, against the target of 36 (1.25 times sg13g2_dfrbp_1) and the architecture's estimate of 31.
     - high
     - None within this issue. The plan orders the sections so that the long nets cross as few walls as they can, and places a spare column inside each feedback stack, beside the transmission gates, at the keeper and inside the comparator. The router's negotiation was changed so that Metal1 runs along the channel and poly across it, and walls tunnel. Reaching 36 sites needs another layout style, with contacts and diffusion at several heights as in sg13g2_dfrbp_1, and it stays on the pending list.
     - ``plan:layout:width:dotgen_ncdff_1`` on the pending list, and tests/build/test_layout_sizes.py, which reads the drawn prBoundary from the GDS and checks it against the kit's sg13g2_stdcell.lef. The boundary must be a whole number of CoreSite widths wide and the kit's row height high, and at most 1.25 times as wide as the kit counterpart, sg13g2_dfrbp_1. The width target is a strict xfail under ``plan:layout:width``, because the cell is 48 sites wide, 1.66 times the kit flop's 29 (87.091 um2 in the CI run of commit c35e262).
   * - C3
     - The always-on keeper devices have their gates on the rails. The gate of the keeper NMOS, on VDD, had to be routed up through every track of the channel, and that of the keeper PMOS, on VSS, down through all of them.
     - medium
     - The plan marks the other side of each long keeper column as cut, so that no diffusion passes there. The keeper gate then runs straight in poly to a Cont beside the rail of its side. The keeper lengths follow the stronger pull-up stack (MN_kl 2.5 um, MP_kl 0.20 um).
     - tests/unit/test_plan.py (test_cut_side_is_not_passed), the lvs and drc checks, and ``python3 -m dotgen.bench keeper_dc --sweep``, whose least ratio without mismatch agreed within 1% with the keeper bench's 2.480 (fs, -40 C, 1.08 V) in the study checks of the CI run of commit c35e262
   * - C4
     - A device wider than the row's finger limit is drawn as fingers. With MP_cmp at 1.00 um in two fingers, the node pu between MP_ck and MP_cmp appears twice, needs a contact at each end and a route around the ckgb contact between them, and the router found none.
     - medium
     - MP_cmp stays at 0.75 um, one finger, and so do MP_q and MN_q (0.75 um and 0.60 um). The sizing study had chosen 1.00 um, 1.00 um and 0.80 um, so the pull-up and the output are a little weaker than it planned.
     - tests/unit/test_plan.py (test_wide_device_in_fingers), and signoff's lvs check, which holds the size of each extracted device to 1% of the CDL written from the description
   * - C5
     - After extraction the wake-up path carries long wires (db 8.4 fF, ckgb 7.2 fF, ckg 6.1 fF, s2 5.8 fF, from the capacitors of build/extracted/dotgen_ncdff_1.spice in the CI run of commit c35e262). They double the delays of the circuit description, so setup, clock-to-Q and the charge with D toggling miss their targets, although the circuit description meets them.
     - high
     - None within this issue. The misses and their figures are on the pending list. Shorter wires need the denser layout of C2.
     - ``make targets``, whose output the Layout section of the user guide gives, and the ``plan:target:`` rows on the pending list
   * - C6
     - A signal pin needs room for Via1 landings across two Metal2 pitches at any offset of the platform's tracks. A landing pad is 0.21 um high, so it comes too near wires of other nets on the tracks above and below.
     - medium
     - Each signal pin is a Metal1 bar 1.13 um long on a channel track, and the router keeps other nets off the tracks above and below it along the bar. The LEF gives each pin all the Metal1 of its net, and OBS only the metal of other nets.
     - tests/build/test_pin_access.py, which counts the landings of each pin from the drawn shapes, tests/unit/test_access.py, and the lef check
   * - T1
     - A bench deck of fixed text covers only the cells written into it. A cell drawn later would have no capture, glitch, power or two-flop run, and no row would notice.
     - high
     - Each study bench runs every cell listed in build/study/cells, which ``make`` writes from cells.toml with every drawn cell, one ngspice run a cell (finding U2). A style that a bench does not model (the gated latches) stops the bench with its name.
     - tests/unit/test_study_capture.py, test_study_glitch.py, test_study_power.py and test_study_paper_setup_hold.py, which run each bench on one and on two cells with stand-in runs, and tests/unit/test_study_runs.py for the cell list and the parallel runs
   * - T2
     - A deck sees only ``.param vdd`` of its corner, while the capture deck needs the Liberty's low pulse width of that corner, and signoff refuses corner parameters in a file that includes the locked limits.
     - medium
     - The deck chooses each such value by VDD, which differs between the two locked corners. Any other VDD gives -1, which no time may be, so the run fails instead of using the other corner's value.
     - tests/unit/test_study_common.py (test_corner_param_picks_by_vdd, which runs ngspice at both VDDs and at a third)
   * - T3
     - At slow, the operating point leaves Q of dotgen_ncdff_1 at 0.475 V, between the rails (capture bench of the CI run of commit c35e262), and the first edge stores a 1 while D is 0.
     - low
     - The first edge of the capture and glitch benches only sets the state, and every later edge is checked. The cell is not changed, because a flop's state at power-up is undefined.
     - the capture bench at slow
   * - T4
     - A 50 ps pulse at the input of sg13g2_buf_2 reaches the D pin as a runt of 10% of VDD at typ and 3% at slow (0.125 V and 0.030 V in the CI run of commit c35e262), so that width of the glitch bench does not test the cell's filtering.
     - low
     - Kept as the architecture gives it, and the bench prints the swing at the pin for each width. The 150 ps and 400 ps pulses reach full swing.
     - the glitch bench's ``least_swing_*`` figures
   * - T5
     - With comp_pmos_short planted, ``ckgb`` follows CLK and the cell is an ungated flop that captures correctly, so the glitch bench finds no false capture at either corner, as the architecture's analysis predicted.
     - medium
     - The glitch entry is kept as specified, and its miss is on the pending list with the result. The idle VDD charge entry catches the fault. The design is not changed so that the glitch entry catches it.
     - the faults check, entries comp_pmos_short_glitch and comp_pmos_short_idle_charge
   * - T6
     - The keeper margin with mismatch could fall below 2 where the nominal sweep gives 2.480 (fs, -40 C, 1.08 V).
     - high
     - The keeper bench runs 100 mismatch samples at each of the 20 points with fixed seeds. In the CI run of commit c35e262 the least ratio was 2.257, at the same point.
     - the keeper_ratio row
   * - T7
     - The power bench's idle VDD charge of a gated cell read 28% to 46% high at a 100 ps largest step, against a run at 2 ps, in the deck that held every cell (commit ca25fd0). In the run of one cell, which takes its own time steps, a comparison made once before commit 2773b6a read it 4% low for D = 1, the row's figure, and 35% low for D = 0 (0.0124 and 0.0095 fC against 0.0129 and 0.0146 fC at typ). The 100 ps figures are those of the CI run of commit c35e262.
     - low
     - Kept, because it is within a factor of 2 and a hundred times below the row's 2 fC, and the 2 ps run took seven times as long (306 against 44 CPU seconds).
     - tests/study/test_power_checks.py covers the kit flop alone. It compares the charges and peak currents of sg13g2_dfrbp_1 at typ with a run of its deck at a 10 ps largest step, one run an activity, within 2% (3% for peaks), and every figure lay within 0.3% in the CI run of commit c35e262. No test covers the drawn cell's idle VDD charge against a finer step. The one comparison at 2 ps is given in the Benches guide, section power.
   * - T8
     - In a trial form of the two-flop bench, run before commit 3b468a4, flop 2 toggled every cycle. The short high phase (0.65 times the path delay, 286 to 308 ps at typ) ends before flop 2's clock-to-Q (383 to 418 ps). Its Q then still differs from D2 when CLK falls, so the gating wakes at the clock fall and the bench measures the setup of the gating already awake, 347 and 398 ps at typ and 539 and 616 ps at slow, against the Liberty's 497 and 467 ps and 805 and 729 ps. The disagreement came to 3.02 and 3.31.
     - high
     - In the setup searches flop 2 holds its value at the launch edge, so its gating is asleep when D2 changes, the state that the Liberty's setup keeps. The hold searches still toggle, because the awake gating gives the larger hold. In the CI run of commit c35e262 the disagreement was 0.467 at typ and 0.513 at slow.
     - the setup_hold_agreement row, and tests/unit/test_study_paper_setup_hold.py, which checks the levels of each search
   * - T9
     - The locked goals name the bench figures paper_setup_hold.setup_ratio and power.alpha_lim, but signoff's goals check sees only the figures of rows and cells, so both goals end in an error whatever the benches print (``signoff run signoff/dotgen.toml``, goals check).
     - medium
     - signoff is not changed. The stand-in rows that ``python3 -m dotgen config`` wrote into signoff/dotgen.toml, and their ``tool:`` rows on the pending list, served until the locked limits turned both goals into [[spec]] rows (finding U0), and are gone.
     - finding U0
