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
     - no
   * - dotgen_gdlhq_1
     - gated latch, transparent while GATE is high
     - 1
     - no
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

The Verilog model behaves as a plain D flip-flop, because the gating cannot be seen at the pins. It has no specify block yet, because its delays will be taken from the typical Liberty, which is not built yet.

Layout
------

The generator draws every device 0.30 um wide, and the always-on keeper NMOS 5 um long, the narrowest Activ that holds a contact, with PMOS along the top and NMOS along the bottom of the 3.78 um row. Gate and contact columns are 0.48 um apart, and six routing tracks run between the two diffusions. A router joins the nets on poly and Metal1 only, so the block's router keeps every Metal2 track over the cell. It negotiates over a fixed count of passes and tries a fixed list of settings in turn, so a build is repeatable. The plan in dotgen/plans/ncdff.py orders the devices into columns and adds two spare columns where the comparator and the output stage crowd the tracks.

The figures below come from ``make`` and ``signoff run signoff/dotgen.toml`` (area) and from ``python3 -m dotgen.bench idle_charge build/extracted/dotgen_ncdff_1.spice`` (charges per cycle at typ, 200 MHz, D held equal to Q, CLK and D driven through sg13g2_buf_2 on a supply of their own). The charges are a first look, and no limit is set on them yet.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - dotgen_ncdff_1
     - sg13g2_dfrbp_1
   * - width
     - 69 sites (33.12 um)
     - 29 sites (13.92 um)
   * - area
     - 125.2 um2
     - 52.6 um2
   * - idle charge from VDD
     - 0.011 fC
     - 16.5 fC
   * - VDD current with CLK stopped
     - 1.3 to 1.5 nA
     - 0.4 to 0.7 nA
   * - idle charge into the CLK pin
     - 2.0 fC
     - 5.0 fC

The cell is more than twice as wide as the kit's flop, which the pending list records. Its standing current is about twice the kit flop's. It rose from 0.4 nA to 1.3 nA when the always-on keeper NMOS, whose gate is tied to VDD, grew from 1 um to 5 um, so the long gate's leakage is most of it.

Building
--------

Run every command from the root of the repository.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - command
     - does
   * - ``make``
     - generates every drawn cell, writes its layout (GDS), CDL, LEF and Verilog into build/, and extracts it with ``signoff extract``. It leaves the committed views alone.
   * - ``make cell CELL=NAME``
     - generates the layout and CDL of one cell, as the build of a planted fault does
   * - ``make views``
     - copies the built views over the committed ones in cdl/, lef/ and verilog/. Run it before you commit. CI never runs it.
   * - ``make test``
     - runs the unit tests, ``make``, the build tests and the sign-off, then prints the open items. CI runs this target.

Sign-off
--------

The sign-off is ``signoff run signoff/dotgen.toml``. A whole run takes minutes, so you may want to start it in the background. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off.

Open items
----------

Open items are listed in signoff/pending, a row each, and CI prints the list after its run. Each cell that is not drawn has a ``plan:cell:NAME`` row, which stands for its views, benches and spec rows. The Liberty, the characteriser, the benches, the counter block and the planted fault have rows of their own until they are built. The Design review page lists the findings of the design review with the test or run that covers each.
