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

## Commands

On a fresh machine, from the repository's root:

| Command     | Does |
|-------------|------|
| `make`      | builds every view: the cell layouts in build/gds, the library LEF in build/lef and the generated documents in build/doc (the routed block will join it) |
| `make test` | builds, runs the hazard proof and the project's tests, prints `signoff/pending`, then runs `signoff run signoff/gals12t.toml` and fails when signoff fails |

`make lef` and `make doc` copy a rebuilt LEF or rule table over the
committed one. `bash .ci/run` is what CI runs: it checks the tools, sets up
the Python environment and calls `make test`.

## Sign-off

The machine's `signoff` command is the library's sign-off. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure stands on the pending list, `signoff/pending`, which also names
every cell, study and check that is not built yet. The specification's
limits are in `signoff/gals12t.limits.toml`, a locked copy that signoff
compares with the shared one on every run.

## Tools

The following tools must be on PATH. The Python packages (klayout, z3-solver,
pytest) are installed by `make` into build/venv from requirements.txt.

| Tool      | Used for |
|-----------|----------|
| signoff   | DRC, abutment, LVS, extraction, LEF, logic and all other sign-off checks |
| klayout, magic, netgen, ngspice | called by signoff |
| python3   | 3.11 or later, with venv |
| make, awk, patch, git | build and test scripts |
| iverilog, vvp | timed models of the review cases |

## Documents

| Document | Contents |
|----------|----------|
| doc/template.rst | site, rails, tracks, bands, gate pads, taps and the width budget |
| doc/rules.rst | the project's rule table, generated from gals12t/rules.py |
| doc/hazards.rst | state graphs, equations and hazard verdicts |
| doc/design_review.rst | the review findings and the test or run that covers each |
