# dotgen

dotgen is a standard-cell library of clock-gated flip-flops and latches for the IHP SG13G2 process. Each cell compares its data input with its stored state and lets the clock reach its latches only when the two differ, so a register that holds its value draws almost no clock current.

## What you need

| tool | what the project uses it for |
|---|---|
| signoff | the sign-off command, whose last line decides (only SIGNOFF PASS is signed off) |
| ngspice | the benches and the characterisation |
| Magic and Netgen | extraction and LVS, run by signoff |
| KLayout | DRC, run by signoff |
| Icarus Verilog | the Verilog models |
| the IHP SG13G2 kit | every cell, found under `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT is /opt/pdk if you leave it unset) |
| OpenROAD-flow-scripts | its ihp-sg13g2 platform gives the Metal2 tracks that the pin access check counts, found under `$FLOW_HOME/platforms` (FLOW_HOME is /opt/orfs/flow if you leave it unset) |
| Python 3.11 with klayout, pytest and pytest-xdist | the generator, which draws with klayout.db, and the tests, which run a worker a core |
| GNU Make and Git | the build and the tests |

The EDA tools must be on your PATH. pip installs the Python modules for you.

## Getting started

Run these from the repository's root on a fresh machine.

| you want to | run |
|---|---|
| build every drawn cell into build/ | `python3 -m pip install . && make` |
| install everything and run every test, as CI does | `bash .ci/run` |

The second command installs Make, Git and patch with apt-get and the Python package with its test extras, checks that the tools are there, and then runs the test command `make test`.

## Make targets

| command | what it does |
|---|---|
| `make` | hashes the committed views into build/committed_views.json, builds the layout, schematic and LEF of every drawn cell of cells.toml into build/, extracts each cell with `signoff extract`, characterises the cells into the typical and slow Liberty in build/lib/, writes their Verilog models from the typical Liberty, and lists the drawn cells in build/study/cells, the cells that the study benches run |
| `make cell CELL=NAME` | builds the layout and schematic of one cell and lists that cell alone in build/study/cells, as the build of a planted fault does, so that the study benches run it alone until the next `make` |
| `make views` | copies the built views over the committed ones in cdl/, lef/, lib/ and verilog/ and regenerates the signoff configuration |
| `make datasheets` | writes doc/datasheets/CELL.md for every drawn cell from the committed Liberty and the last signoff run's report |
| `make targets` | judges dotgen_ncdff_1 against sg13g2_dfrbp_1 at typ and slow (setup, clock-to-Q, charges) from the figures of the paper_setup_hold and power benches of the last `signoff run`; see the Benches guide |
| `make test` | runs the test stages below and lists the open items |
| `make clean` | removes build/ |

`make` writes into build/ only. The committed views change only when you run `make views`, which you do before you commit. CI never runs it, so signoff compares what you committed with what CI has just built.

## Tests

`make test` runs six stages in this order, and each prints its wall and CPU time.

| stage | what it runs |
|---|---|
| unit | the fast tests in tests/unit, which need no build |
| build | hashes the committed views, then generates and extracts the cells, as the first half of `make` |
| characterise | the Liberty at typ and slow, the Verilog models and the cell list of the study benches, as the second half of `make` |
| build-tests | the tests in tests/build, which read the built and extracted cells, and compare the committed views with their hash from before the build |
| signoff | `signoff run signoff/dotgen.toml`, which also runs the study benches at both corners and the planted faults |
| study-checks | the tests in tests/study, which compare the figures of the study benches that signoff does not simulate again with a hand calculation or a second run, from the folders of the signoff stage |

On 8 cores the whole of `bash .ci/run` took about 9 minutes and 46 CPU-minutes with one drawn cell (the CI run of commit bac4ce4); three drawn cells take longer, mostly in the characteriser. The user guide, section Cost, gives each stage's share and its growth with the number of cells. The three test stages run pytest with a worker a core (pytest-xdist). Tests that share the runs of a module fixture carry an `xdist_group` mark, which keeps them on one worker. Every stage runs even when an earlier one has failed, and `make test` fails when any of them does. A test stage whose folder is missing or holds no test files fails, and so does a pytest run that collects no test. The signoff stage passes on SIGNOFF PASS, and also on SIGNOFF OPEN, where everything that failed is on the pending list. Only SIGNOFF PASS means the library is signed off.

## Open items

Each figure that is not met yet, and each cell, bench or fault that is not built yet, has a row in signoff/pending. `make test` prints that list at its end, whatever the result, followed by the number of cores it ran on.
