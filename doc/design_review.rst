===========================
gals12t design review table
===========================

The first design review of the plan found R1 to R12, which were folded into
the plan before any design work. A second review of the plan and the
specification gave the cases S1 to S5, and a third review of the changed
plan gave T1 to T5. This document follows each finding into the library: the
failing case, its severity, the fix or the reason for none, the test or run
that covers it, and the row of ``signoff/pending`` that keeps the finding
open, or closed where no row stands. The evidence for each finding is given
in its own subsection.

1. First review
===============

The findings of the first review are listed below.

===  ========  ============================================  ==========================================  =====================================  ==========================
Id   Severity  Failing case                                  Fix                                         Test or run                            Pending row
===  ========  ============================================  ==========================================  =====================================  ==========================
R1   high      Rail-centred tap faces the flipped row        Taps inside gals12t__tap_2                  signoff abutment and routed            closed
R2   high      Block lacks tff_1 and a tie_1 net             Token-parity tff_1, constant from tie_1     signoff routed, uses/ items            review:R2
R3   high      Rendezvous powered up high blocks tokens      CLR on rendezvous_1 and transfer_1          make testbench, signoff logic          review:R3
R4   high      Stage-1 register clock leads its data         Matched delay, row bundle_margin            none yet                               review:R4
R5   high      Toggle flow table has an essential hazard     Bounded-delay assumption, toggle_margin     make hazards, bench tff_race           closed                    
R6   medium    Contacted diffusion leaves 0.04 enclosure     Contacted ends 0.32, fingers 0.65 or more   tests/test_pcells.py, make yield       closed
R7   medium    Two-licon gate pads do not fit one site       Gate licons may be apart (see S4)           tests/test_yieldcheck.py, signoff drc  closed
R8   medium    Two-mcon landing 0.13 from next-track wire    li1 routing, no landings on next tracks     signoff drc, make yield                closed
R9   medium    One-site tap joins li1 to met1 by one mcon    Two-site tap, met1 rails in one-site cells  make yield                             closed
R10  high      transfer_1 may exceed the tap distance        56-site budget, tap columns otherwise       make budget                            review:T1
R11  medium    Characterisation takes about 48 core-minutes  Batched runs, bisection, 25-minute stage    characterise.benchmark on two cores    study:characterisation_time
R12  medium    hvt PMOS slower cold than hot at 1.6 V        ss_n40C_1v60 as a fourth corner             signoff logic, liberty and arcs        review:R12
===  ========  ============================================  ==========================================  =====================================  ==========================

1.1 R1, tap across the shared rail
----------------------------------

A one-site tap centred on the rail faces the diffusion and implant of the
flipped row across the shared rail. gals12t__tap_2 keeps both taps inside
the cell, 0.315 or more from the rail edges, with implant islands under
continuous nsdm and psdm strips.

signoff abutment passed on 253 junctions in 20 rows of both flips with every
drawn cell, the tap and the fills (``signoff run signoff/gals12t.toml --only
drc,abutment``, doc/template.rst section 7). In the routed pipeline
(doc/pipeline.rst), where tapcell puts taps in a checkerboard across rows of
both flips, signoff routed found no violation in KLayout's or Magic's DRC,
and LVS matched 106 devices.

1.2 R2, cells missing from the block
------------------------------------

The block table had no tff_1 and no net for tie_1, so the routed check's
uses/ items fail. The block gains a token-parity tff_1 and a named constant
from tie_1.

The routed pipeline uses every drawn row cell (merge_1, inv_1, buf_2,
branch_1, rendezvous_1, tff_1, tie_1, the tap and the four fills), and
signoff routed passes uses/ for each. tie_1 drives the block code id
(section 3 of doc/pipeline.rst), and tff_1 gives the token parity of the
requests that leave stage 2. transfer_1, dffdet_1 and dff2_1 are not drawn
or in the block yet, so the finding stays open under review:R2.

1.3 R3, power-up state of the Rendezvous
----------------------------------------

Every Rendezvous keeps its power-up state through CLR, and a stage that
powers up high never passes a token. rendezvous_1 has CLR, and transfer_1
has legal = "!(CLR & INIT)" and CLR recovery and removal.

The pipeline's gate-level testbench (``make testbench``) starts from every
power-up state of both Rendezvous cells (0, 1 and unknown), asserts CLR
first and passes 45 of 45 cases. A Rendezvous model without its clear fails
40 of them (tests/test_pipeline_tb.py and the signoff fault
rendezvous_ignores_clear). signoff logic agrees with the Rendezvous model at
all four corners. The transistor-level power-up bench is still open under
review:R3.

1.4 R4, input bundling
----------------------

The stage-1 register clock leads its data (86 to 157 ps at the slow corners
with kit cells), so stage 1 loads the previous bit. The fix is a matched
delay before stage 1's Rendezvous and the spec row bundle_margin at every
corner.

No test or run covers it yet, and it stays open under review:R4.

1.5 R5, essential hazard of the toggle
--------------------------------------

A toggle's flow table has an essential hazard, so Unger's test cannot pass
for tff_1 under unbounded delays. Combinational hazards are proved, and
essential hazards are reported apart, with a bounded-delay assumption
measured by toggle_margin.

In ``make hazards``, Unger's ternary test leaves y1 and y2 at X after every
change of T, on the equations and on the stages of tff_1 (and so of the
Transfer element's two flip-flops), and the flow-table test flags one change
against three. The assumption is stated in doc/hazards.rst, section 5.4, and
a flagged element without one fails (tests/test_hazards.py). The least
margin of the bench tff_race over 30 mismatch samples at ff_n40C_1v95 is
107.24 ps on the extracted cell, against the row's 20 ps, in signoff's spec
check (``signoff run signoff/gals12t.toml``, doc/hazards.rst, section 5.4). The planted fault
slow_fork, which draws the fork's inverters with 1 um channels, must fail the
row in signoff's faults check. The finding is closed.

1.6 R6, licon enclosure at contacted ends
-----------------------------------------

0.29 of contacted diffusion leaves 0.04 of licon enclosure, under the
project's 0.06. Contacted ends run 0.32 past the gate, and contacted fingers
are at least 0.65 wide.

The fet PCell refuses a contacted finger of 0.645 and draws 0.65 with the
project's enclosures (tests/test_pcells.py). The yield checker (``make
yield``) finds no single cut and no project-rule violation in any drawn cell
(doc/yield.rst), and tests the contacted end at 0.32 and 0.315
(tests/test_yieldcheck.py).

1.7 R7, gate pads at one site
-----------------------------

Two-licon pads of neighbouring gates do not fit at a one-site pitch. A gate
node may take its two licons apart (see also S4).

In tests/test_yieldcheck.py a gate with two separate single-licon pads on
one li1 passes, and a gate with one licon and a gate with two pads on
separate li1 are reported. inv_1 and merge_1 pass signoff drc.

1.8 R8, met1 landings
---------------------

A two-mcon met1 landing beside a wire on the next track leaves 0.13, under
0.14. Cells route on li1, with met1 only where needed and no landings on
neighbouring tracks.

merge_1's five two-mcon landings pass signoff drc and the yield checker's
met1 width, spacing and enclosure rules (``make yield``).

1.9 R9, rail contacts of one-site cells
---------------------------------------

A one-site tap or fill joins its li1 rail to met1 through one mcon.
gals12t__tap_2 is two sites wide, and one-site cells carry met1 rails only.

The yield checker (``make yield``, doc/yield.rst) finds no single cut in
tap_2, which has two mcons on each rail, or in fill_1, which has no li1 rail
and no cut.

1.10 R10, width of the Transfer element
---------------------------------------

transfer_1 (53 to 62 sites) may exceed the tap distance of one row. Every
row cell is at most 56 sites, budgeted before drawing, and a cell that
cannot meet it carries a tap column inside.

``python -m gals12t.budget`` (``make budget``) gives the width of every cell
from its sized schematic (doc/template.rst, section 5). Every row cell is
within 56 sites (tff_1 35, dff2_1 42) except transfer_1, which is 109 sites
with tap columns at both ends and one in the middle, centres at most 28 um
apart and every diffusion within 13.02 um of a tap. The command fails on any
other cell over 56 sites, and tests/test_budget.py holds the document to its
output. Drawing and routing transfer_1 stand under review:T1.

1.11 R11, characterisation time
-------------------------------

Characterisation takes about 48 core-minutes at four corners. The fix is
batched ngspice runs, bracketed bisection and a 25-minute stage.

The characteriser runs many transients in one ngspice process after one
model load, one thread each, with a pool of processes whose size CI sets to
two. ``python -m gals12t.characterise.benchmark`` pinned it to two cores and
characterised the 11 drawn cells at the four corners in 145.3 s (4,660
transients), and the liberty stage of a fresh-clone CI run on two cores took
221.4 s. Projected from the transistor counts of the four cells that are not
drawn yet, with 10 bisection steps per constraint point and no bracketing,
the first release comes to 13.8 minutes on two cores, and to 22.3 minutes
from a slower run while the machine was shared, both within the 25-minute
stage (doc/characterisation.rst, section 6). The projection is measured
again when the sequential cells are characterised.

The first sequential cell overturns that projection. With gals12t__tff_1
drawn, the liberty stage of a fresh-clone CI run on two cores took 733.0 s,
and the flip-flop alone about 537 s, so the first release projects to about
58 minutes at the same cost per transistor. The finding's fix is not yet
enough, and the figure stands open again under study:characterisation_time.

1.12 R12, cold slow corner
--------------------------

At 1.6 V the hvt PMOS is slower cold than hot, so ss_n40C_1v60 is a fourth
locked corner.

signoff logic ran every drawn cell with logic (inv_1, merge_1, buf_2,
branch_1, rendezvous_1 and tie_1) at all four corners, ss_n40C_1v60
included, and signoff's liberty and arcs checks passed on the Liberty file
of every corner, lib/gals12t__ss_n40C_1v60.lib included. The sizing study's
RUN bench ran the Transfer element's schematic there (doc/sizing.rst,
section 6). The run_margin and bundle_margin benches have not run there
yet, and the finding stays open under review:R12.

2. Second review
================

No severity is recorded for the second review's cases, so the table below
names the part that each concerns in its place. The parts that S1, S2 and S5
concern are not built yet, so the rule each adds is written here for the
part, and the case stays open on the pending list under the row named. S3's
part is built in the pipeline.

==  ========  ===========================================  ====================================  =================================  ===============================
Id  Part      Failing case                                 Fix                                   Test or run                        Pending row
==  ========  ===========================================  ====================================  =================================  ===============================
S1  transfer  INIT from COMPLETE cuts RUN's low time       COMPLETE held back until RUN falls    tests/test_review_cases.py         study:run_self_timed_edge:rearm
S2  transfer  CLR from INIT = Q = 1 gives a phantom token  RUN gated by !CLR, least CLR width    tests/test_review_cases.py         review:R3:clear_from_one
S3  pipeline  Shared acknowledge lets a producer resend    An own acknowledge for each producer  make testbench                     closed
S4  template  Gate pads at 0.46 break the poly spacing     Contacted gate pitch 0.54             tests/test_pcells.py, signoff drc  closed
S5  pipeline  Routed wire can eat bundle_margin            Bundle bench on the routed wires      none yet                           review:R4:routed_wires
==  ========  ===========================================  ====================================  =================================  ===============================

S1, S2 and S3 were run as timed behavioural models of the plan in Icarus
(``tests/cases/review/transfer.v`` and ``producers.v``, run by
``tests/test_review_cases.py``), because the Transfer element and the
pipeline do not exist yet. The models stand in until the cells' own benches
exist, and their delays are the ones of the cases, not of extracted cells.
The results are listed below.

====  ===================================================  ===================================================
Case  Plan                                                 With the rule
====  ===================================================  ===================================================
S1    INIT 0.65 ns after COMPLETE leaves RUN low for       all 8 tokens pass
      50 ps. The T flip-flop misses the toggle and the
      element locks up after 2 of 8 tokens
S2    CLR of 0.6 ns from INIT = Q = 1 gives one RUN pulse  no RUN pulse and no token, with CLR 2.5 ns wide
      and COMPLETE = 1 after CLR (a phantom token)
S3    31 of 32 tokens are taken as accepted before stage   32 of 32 tokens are taken, none early
      1 answers, and stage 1 answers 17 times
====  ===================================================  ===================================================

2.1 S1, early INIT after COMPLETE
---------------------------------

DONE may come back before RUN has fallen. An INIT that follows COMPLETE
within the RUN width gives a RUN low time too short for the internal T
flip-flop, and RUN then stays high.

Inside transfer_1, COMPLETE is held back until RUN has fallen and the
internal T flip-flop can toggle again. Its bench drives INIT straight from
COMPLETE, at every corner and across mismatch. The rule holds for the plan
model, and the cell is not built yet, so the case stays open under
study:run_self_timed_edge:rearm.

2.2 S2, clear from INIT = Q = 1
-------------------------------

From INIT = Q = Qd = 1, CLR drops INIT before Qd, so RUN = INIT xor Qd rises
during CLR, and a DONE after CLR toggles COMPLETE, which is a phantom token.
legal excludes the state.

RUN is gated by !CLR inside transfer_1, and CLR has a least width that
covers the delay line and the DONE path. The schematic gates RUN by the
buffered clear in the RUN gate's AOI (doc/hazards.rst, section 6.2). The rule
holds for the plan model. The clear bench, which is to apply CLR of the least
width from INIT = Q = 1 at every corner, is not written yet, so the case stays
open under review:R3:clear_from_one.

2.3 S3, shared acknowledge
--------------------------

Two 2-phase producers share stage 1's COMPLETE as acknowledge. After A's
token, B sees acknowledge equal to its new request and sends again early.
Each producer gets its own acknowledge, COMPLETE xor the other producer's
request (one merge_1 each), and the testbench drives two independent
producers that compare request with acknowledge and take turns.

The rule is built in the pipeline (u_ack0, u_ack1). The testbench's two
producers each compare their own request and acknowledge, and every event is
acknowledged once and in order in 45 of 45 cases. An acknowledge without its
Merge fails all 45 (tests/test_pipeline_tb.py).

2.4 S4, contacted gate pitch
----------------------------

Gate pads at the 0.46 pitch leave 0.24 to the neighbouring gate, under the
project's 0.25 poly spacing. The contacted gate pitch is 0.54, with one
stacked two-licon pad per gate (doc/template.rst, section 3).

The case was shown by the geometry test
test_pads_at_one_site_break_the_poly_spacing (tests/test_pcells.py), in
which 0.46 and 0.535 fail and 0.54 holds. inv_1 and merge_1 are drawn at
0.54 and pass signoff drc.

2.5 S5, bundling on routed wires
--------------------------------

bundle_margin is met with cell delays and ideal wires. Routed wire from
dffdet_1 to dff2_1 can eat the margin, and nothing checks it. The bundle
bench runs on the wire resistance and capacitance extracted from the routed
pipeline, for every data bit at every corner, and prints the least margin.

S5 rests on reading the plan alone. The rule holds for the plan, and the
bench is not built yet, so the case stays open under review:R4:routed_wires.

3. Third review
===============

The third review worked cases through the plan after the second review's
changes. Each finding stays open under a row of ``signoff/pending`` until
the part that covers it is built and run. The findings are listed below.

==  ========  ==========================================  =======================================  =====================================  ========================
Id  Severity  Failing case                                Fix                                      Test or run                            Pending row
==  ========  ==========================================  =======================================  =====================================  ========================
T1  high      transfer_1 wider than the tap gap           Own tap columns, placed before tapcell   none yet, planned in doc/template.rst  review:T1, check:latchup
T2  medium    Free-running producers cancel in the Merge  Turn token and skew assertion            make testbench                         block:testbench
T3  medium    Gating DONE clips COMPLETE's clock          DONE never gated, its edge kept in u_y2  make hazards                           review:T3
T4  medium    Re-arm bench holds INIT = 1 through CLR     INIT = COMPLETE xor START                none yet                               review:T4
T5  low       First-pulse bench overstates the margin     Two consecutive tokens in every bench    none yet                               review:T5
==  ========  ==========================================  =======================================  =====================================  ========================

3.1 T1, tap columns of the Transfer element
-------------------------------------------

transfer_1 needs about 94 sites, and a row cell wider than the gap between
tapcell's taps fails detailed placement. transfer_1 carries tap columns at
both ends and is placed FIRM before tapcell, and the project's latch-up
distance check runs on the routed block.

The tap columns are planned in doc/template.rst, section 5.3 (109 sites,
three columns). The finding stays open until the cell is drawn and routed,
under review:T1 and check:latchup.

3.2 T2, free-running producers
------------------------------

Per-producer acknowledges flip together, so two free-running producers
cancel in the Merge element. The producers take turns by a turn token, and
the testbench asserts that the requests never change within two merge_1
delays.

The pipeline's testbench passes a turn token between its producers and
asserts the skew in every case. A producer that ignores the token trips the
assertion (tests/test_pipeline_tb.py). The Merge delay is a testbench
parameter until the models carry Liberty delays. It is 0.403 ns, the slowest
merge_1 arc in doc/sizing.rst, measured on the schematic at the typical
corner only. The slow and fast corners' delays stand open under
block:testbench.

3.3 T3, DONE during RUN
-----------------------

DONE ends shortly after the re-arm, so a hold-back that gates DONE clips
COMPLETE's clock. DONE is never gated. It toggles the upper T flip-flop,
whose state u_y2 remembers the edge and is cleared by CLR. COMPLETE is a
C-element of u_y2 and the re-arm parity l_y1, so it moves once both have
moved.

``make hazards`` proves the COMPLETE gate with the Rendezvous study and both
flip-flops with the T flip-flop study on the element's schematic
(doc/hazards.rst, section 6). The sizing study's two-token bench runs the
schematic with DONE rising during RUN and checks the order of events at every
corner (doc/sizing.rst, section 6). The re-arm bench on the extracted cell is
still open under review:T3.

3.4 T4, re-arm bench through CLR
--------------------------------

A re-arm bench with INIT = !COMPLETE holds INIT = 1 through CLR, outside the
legal states. The bench takes INIT = COMPLETE xor START through a merge_1,
with START rising once after CLR's recovery.

No test or run covers it yet, and it stays open under review:T4.

3.5 T5, alternating end of RUN
------------------------------

RUN's end alternates between tokens, so a bench of the first pulse
overstates the margin. Every RUN bench measures two consecutive tokens.

The sizing study measures two consecutive tokens on the schematic and gives
the narrower and the wider RUN at every corner (doc/sizing.rst, section 6).
The RUN benches on the extracted cell are not built yet, and the finding stays
open under review:T5.
