# gals12t

gals12t is a standard-cell library for the SkyWater sky130A process. It holds
the macromodular control elements of a globally asynchronous, locally
synchronous (GALS) design (Merge, Branch, Rendezvous, Transfer with its T
flip-flop and RUN pulse, and later Decision, Interlock and Call), the
dual-edge and two-bit flip-flops at the clocked end of each handshake, and
the tap, fill, inverter, buffer and tie cells that OpenROAD needs to place
and route a block. The cells sit on a 12-track template of their own
(0.46 um site, 4.08 um high). Every layout is drawn by the project's Python
generators with klayout.db from a hand-written schematic, and every node
connection through a cut layer has at least two cuts.

## 1. Commands

On a fresh machine, two commands are run from the repository's root. `make`
builds the library and the routed block, and `make test` runs the tests.
`make` builds every file that `signoff run signoff/gals12t.toml` reads,
the sizing study included, so signoff can be run straight after it.

Every target of the Makefile and the three other commands are listed below.

| Command | Does |
|---------|------|
| `make` (target all) | builds the cell layouts, the library LEF, the generated documents with the yield check and the sizing study, the Liberty files of the four corners and the placed and routed pipeline block (targets layouts, docs, liberty and pipeline) |
| `make layouts` | draws every cell with the generators into build/gds and writes the library LEF, build/lef/gals12t.lef. Cells with several diffusion strips (gals12t__tff_1) are described in cells/NAME/NAME.layout.toml and drawn by gals12t/columns.py (doc/template.rst, section 8) |
| `make docs` | writes the rule table to build/doc and runs the yield and sizing targets |
| `make yield` | runs the yield checker on every drawn cell and writes build/doc/yield.rst. It reports every node connection with a single cut and every violation of the project's rule table, with the measured value and its place, and the least value of every rule in each cell and over the library. It fails on any finding or on a layout it cannot read |
| `make sizing` | extracts the unit inverter and the kit's inv_2 with `signoff extract`, measures the standard load, fits the logical-effort parameters, simulates every cell's output stage into that load with ngspice and writes build/doc/sizing.rst |
| `make liberty` | extracts every drawn cell with `signoff extract` into build/extracted and characterises it with ngspice at the four corners (`python -m gals12t.characterise`), writing build/lib/gals12t__CORNER.lib. It prints a line per cell and corner and the whole duration. `JOBS=N` sets the number of ngspice processes (default: the cores) |
| `make pipeline` | places and routes the pipeline's control path (flow/pipeline) with OpenROAD in build/pipeline and writes its GDS with KLayout |
| `make test` | runs the targets of `make`, then hazards, budget, pytest, function, testbench, pending and signoff, and fails when any of them fails |
| `make hazards` | derives and proves the next-state equations of every element (`cells/*/*.hazard.toml`), checks the stages of each schematic for hazards, early inputs and supply faults, and runs Unger's ternary test for essential hazards. It ends with a line per element and a verdict line, and fails on any hazard, mismatch, unnamed essential hazard, unstated timing condition, undecided proof or report element whose schematic no specification studies |
| `make budget` | runs `python -m gals12t.budget` and fails on a cell over 56 sites that has no tap columns of its own |
| `make pytest` | runs the project's tests in tests/ |
| `make function` | runs the function benches of the two flip-flops (benches/function) with ngspice in build/function, prints each deck's clock-to-output figures and its line `NAME.function = pass`, and fails when a deck fails or that line is missing. `make function-gals12t__dff2_1` runs one deck |
| `make testbench` | runs the pipeline's gate-level testbench in Icarus in build/testbench. It ends with the line `N passed, N failed` and fails unless none failed |
| `make pending` | prints the rows of `signoff/pending` |
| `make signoff` | runs `signoff run signoff/gals12t.toml` after the targets of `make`, and fails when signoff fails |
| `make lef` | builds the layouts and copies build/lef/gals12t.lef over lef/gals12t.lef |
| `make lib` | characterises as `make liberty` does, copies build/lib/*.lib over lib/ and rewrites the specify blocks of the Verilog models from the typical Liberty file |
| `make verilog` | rewrites the specify blocks of cells/*/*.v from lib/gals12t__tt_025C_1v80.lib (`python -m gals12t.specify`) |
| `make doc` | builds the documents as `make docs` does and copies the rule table, yield summary and sizing study over the ones in doc/ |
| `make clean` | removes the built views, documents, runs and signoff reports from build/, and keeps build/venv |
| `python -m gals12t.budget` | prints the width budget of every cell from its schematic, with the Python of build/venv |
| `python -m gals12t.characterise.benchmark` | characterises the drawn cells pinned to two cores, after `make`, and prints the duration and its projection to the first release (doc/characterisation.rst, section 6) |
| `signoff sim signoff/gals12t.toml tff_race --schematic` | runs the toggle-margin bench of gals12t__tff_1 (`python -m gals12t.toggle` with benches/toggle) on the schematic across the 30 mismatch samples of row toggle_margin at ff_n40C_1v95, or once without mismatch with `--corner C --samples 0`. Each run prints the crossings of every change of T and the line `margin_ps = N`, the figure tff_race.margin_ps (doc/hazards.rst, section 5.4). `signoff run` runs it on the extracted cell |
| `signoff sim signoff/gals12t.toml tff_clear_race --corner C` | runs the clear-race bench of gals12t__tff_1 (`python -m gals12t.clear race` with benches/clear) on the extracted cell at corner C. It tries every recovery and removal point of lib/gals12t__C.lib after CLR has risen from a held Q = 0 and Q = 1, prints a line for each and the line `misses = N`, the figure of row tff_clear_race (doc/characterisation.rst, section 3.6) |
| `signoff sim signoff/gals12t.toml tff_clear_transition --corner C` | runs the clear-transition bench of gals12t__tff_1 (`python -m gals12t.clear transition`) at corner C. It runs the clear arc over the whole grid from T low and T high, each held, prints both states' delay and transition beside each clear group's table and the line `misses = N`, the figure of row tff_clear_transition (doc/characterisation.rst, section 3.1) |
| `signoff sim signoff/gals12t.toml rendezvous_clear --corner C` | runs the clear bench of gals12t__rendezvous_1 (`python -m gals12t.release` with benches/clear) on the extracted cell at corner C, with Z into the standard load and every edge 50 ps. From a held Z = 1 it searches the least CLR pulse width that clears Z, and the least recovery and removal of CLR's fall against the fall of A and of B. It tries each figure at its value in lib/gals12t__C.lib, prints the measured and table values and the line `misses = N`, the figure of row rendezvous_clear (doc/characterisation.rst, section 3.6) |
| `bash .ci/run` | what CI runs. It checks the tools, sets up the Python environment and calls `make test` |

## 2. Sign-off

The machine's `signoff` command is the library's sign-off. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure stands on the pending list, `signoff/pending`, which also names
every cell, study and check that is not built yet. The specification's
limits are in `signoff/gals12t.limits.toml`, a locked copy that signoff
compares with the shared one on every run.

## 3. Tools

The following tools must be on PATH. The Python packages (klayout, z3-solver,
pytest) are installed by `make` into build/venv from requirements.txt.

| Tool      | Used for |
|-----------|----------|
| signoff   | DRC, abutment, LVS, extraction, LEF, logic and all other sign-off checks |
| openroad  | places and routes the pipeline block |
| klayout, magic, netgen | called by signoff. KLayout's Python module also writes the block's GDS |
| ngspice   | the characteriser, the sizing study and the function benches, and called by signoff |
| python3   | 3.11 or later, with venv |
| make, awk, patch, git | build and test scripts |
| iverilog, vvp | the pipeline's testbench and the timed models of the review cases |

## 4. Documents

The library's documents in doc/ are listed below.

| Document | Contents |
|----------|----------|
| doc/template.rst | site, rails, tracks, bands, gate pads, taps, the width budget and the column generator |
| doc/rules.rst | the project's rule table, generated from gals12t/rules.py |
| doc/yield.rst | node connections and findings of every cell and the least value of every rule, generated by the yield checker, with the hand count of gals12t__merge_1 |
| doc/hazards.rst | state graphs, equations, combinational and essential hazard verdicts of every element, on the equations and on the schematics' stages |
| doc/sizing.rst | the standard load, the logical-effort fit and the sized output stage of every cell, predicted against measured |
| doc/characterisation.rst | how the Liberty views are made, the definitions of max_capacitance and max_transition, which table entry each Verilog delay is, the cross-check and the run time |
| doc/pipeline.rst | the pipeline block: its control path, constant, placement and routing figures and testbench |
| doc/design_review.rst | the review findings and the test or run that covers each |
