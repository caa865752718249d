=======================
gals12t pipeline block
=======================

The pipeline block is a two-stage transfer pipeline built from the library's
own cells, placed and routed by OpenROAD on the gals12t site and judged by
signoff's routed check. This first version holds the control path only. It
passes two-phase events from two producers through two stages to a
consumer, and it grows as the Transfer element and the flip-flops are drawn.

1. Control path
===============

Two producers send two-phase requests (``req0``, ``req1``) that a Merge
element joins into one request. The joined request passes a bundling delay
and enters stage 1. Each stage joins its request with the inverted
acknowledge of the next stage in a Rendezvous element, and a Branch element
sends the Rendezvous output back as the stage's acknowledge and forward as
the next stage's request. Stage 2's forward output is the block's
``out_req``, and the consumer answers on ``out_ack``. A T flip-flop on
``out_req`` toggles ``parity`` on every rising edge, that is on every second
token that leaves stage 2, and ``clr`` clears it.

Each producer gets its own acknowledge, stage 1's acknowledge xor the other
producer's request, through one more Merge element each. A producer's
request and acknowledge are equal once its last event has been taken. Each
event of the other producer also moves the acknowledge away from the request
and back, and it can return after the other producer's own acknowledge. A
producer therefore sends only while it holds the turn and its request equals
its acknowledge, and never counts acknowledge transitions. The Merge element
needs mutually exclusive inputs, so the two producers must take turns. Two
free-running producers need the Decision element of the next release.

The instances of ``flow/pipeline/pipeline.v`` are listed below.

==============  =====================  ==================================================
Instance        Cell                   Role
==============  =====================  ==================================================
u_merge         gals12t__merge_1       joins the two producers' requests
u_ack0, u_ack1  gals12t__merge_1       each producer's acknowledge
u_bundle_a, _b  gals12t__inv_1         input bundling delay
u_bundle_c      gals12t__buf_2         input bundling delay, drives stage 1's request
u_s1_join       gals12t__rendezvous_1  stage 1, cleared by ``clr``
u_s1_ackb       gals12t__inv_1         inverts stage 2's acknowledge for stage 1
u_s1_fork       gals12t__branch_1      stage 1's acknowledge and stage 2's request
u_s2_join       gals12t__rendezvous_1  stage 2, cleared by ``clr``
u_s2_ackb       gals12t__inv_1         inverts ``out_ack`` for stage 2
u_s2_fork       gals12t__branch_1      stage 2's acknowledge and ``out_req``
u_parity        gals12t__tff_1         token parity ``parity``, cleared by ``clr``
u_id            gals12t__tie_1         block code ``id``
==============  =====================  ==================================================

The Transfer element of each stage and the registers are not in the block
yet. Where a Transfer element will sit, between a stage's Rendezvous and its
Branch, the Rendezvous output passes straight on, so a stage completes as
soon as it joins. The bundling delay (two inv_1 and one buf_2) is a first
length. It will be set against the dual-edge flip-flop's clock-to-output
delay and the two-bit flip-flop's setup time once those cells are
characterised, and the bundle bench then measures its margin
(``bundle_margin``).

2. Ports
========

The ports of the block are listed below.

===========  =========  ========================================================
Port         Direction  Function
===========  =========  ========================================================
clr          input      clears both Rendezvous elements while high
req0, req1   input      two-phase requests of producers 0 and 1
ack0, ack1   output     two-phase acknowledges of producers 0 and 1
out_req      output     two-phase request to the consumer
out_ack      input      two-phase acknowledge from the consumer
parity       output     toggles on every rising edge of ``out_req``, 0 after ``clr``
id[1:0]      output     block code, 2'b10
===========  =========  ========================================================

``clr`` must be held high after power-up, with ``req0``, ``req1`` and
``out_ack`` low, until both Rendezvous outputs have fallen. The block is
then idle, with every request equal to its acknowledge.

3. Constant
===========

``id`` is driven by a gals12t__tie_1 cell, HI on ``id[1]`` and LO on
``id[0]``. The code 2'b10 tells the environment that this block is the
control path without data registers, so that a test fixture built for the
later block with registers can refuse it. The testbench checks the code.
Each output of the tie cell drives its pin through a transistor channel, so
no gate is tied to a rail.

4. Placement and routing
========================

``make pipeline`` places and routes the netlist with
``flow/pipeline/pipeline.tcl`` in OpenROAD and writes
``build/pipeline/pipeline.odb`` and ``.def``. ``flow/pipeline/gds.py`` then
streams ``build/pipeline/pipeline.gds`` from the DEF, the kit's technology
LEF, the library LEF and the cells' GDS with KLayout, keeps every cell as a
cell and labels every pin on its own metal. The flow reads the kit's hd
technology LEF, builds rows of the gals12t site in alternate flips, makes the
hd platform's routing tracks, and places gals12t__tap_2 as end caps and in a
checkerboard with a distance of 14 um. The power grid has the cells' met1
rails with met4 and met5 straps at the hd platform's pitches, and VPB and VNB
join VPWR and VGND. Placement is followed by global and detailed routing on
met1 to met5, reaching the cells' li1 pins through mcons, and by fill with
gals12t__fill_8, _4, _2 and _1. Every tool runs on one thread, the detailed
router's seed is fixed, and two runs gave identical DEF files. The flow stops
with an error if the router leaves a violation or an unrouted net.

Cells wider than the 56 sites between two row taps (gals12t__transfer_1)
carry their own tap columns, and the script places them FIRM before tapcell
so that tapcell leaves out the taps they cover. The list of such instances
is empty in this version. The core is sized for two transfer_1 instances of
109 sites in rows of their own. With two 109-site stand-ins placed FIRM,
the flow placed and routed with no violation at 34 % utilisation. That run
used a stand-in LEF under build/ and is not part of ``make``.

The figures below were printed by ``make pipeline`` on the netlist of this
version.

==========================  =====================================================
Figure                      Value
==========================  =====================================================
Die                         73.60 by 40.80 um
Core                        64.40 by 32.64 um (140 sites by 8 rows)
Instances                   192, of which 14 logic cells, 36 taps and 142 fills
Utilisation                 18.2 % of the core, taps included
Routed wire length          310.27 um
Flow duration               3.6 s in OpenROAD and 0.4 s in the GDS writer
==========================  =====================================================

The utilisation follows from the cell widths: 132 sites of logic cells and
36 taps of 2 sites are 204 of the core's 1,120 sites, and
``tests/test_pipeline_flow.py`` holds the printed figures to the DEF. signoff's routed check found no
violation in KLayout's or Magic's DRC of the block and matched 145 devices
in LVS (3 merge_1 of 10, 4 inv_1 of 2, buf_2 10, 2 rendezvous_1 of 16,
2 branch_1 of 12, tff_1 39, tie_1 2). Timing, antennas and density are not
checked on the block. The flow does not read the Liberty files yet, so it
places and routes
without timing. The project's latch-up distance check on the routed block
is not written yet (``check:latchup``).

5. Testbench
============

``flow/pipeline/pipeline_tb.v`` runs the block's netlist with the library's
Verilog models in Icarus (``make testbench``). Each case powers up with each
Rendezvous state at 0, 1 or unknown (nine combinations), with the T flip-flop
at 0, 1 or unknown in turn, asserts ``clr`` for 5 ns, releases it and checks
that the block is idle with ``id`` at 2'b10 and ``parity`` at 0.
The two producers then send 32 events in one of five orders, which are
listed below, while the consumer acknowledges after a delay that varies
from 0 to 6 ns.

===========  ===================================================================
Order        Producers' turns
===========  ===================================================================
alternate    0, 1, 0, 1, ...
pairs        0, 0, 1, 1, ...
triples      0, 0, 0, 1, 1, 1, ...
three-one    1, 1, 1, 0, ...
random       a pseudo-random sequence with a fixed seed
===========  ===================================================================

Each producer compares its request with its acknowledge, sends only while it
holds a turn token, and passes the token on once its event is acknowledged.
The testbench checks that every event is acknowledged exactly once and in
the order sent, that no acknowledge toggles without a request, that the n-th
event leaves at ``out_req`` only after it was sent, and that the block is
idle at the end with ``parity`` toggled once for each rising ``out_req``.
It asserts that ``req0`` and ``req1`` never change within
two Merge delays of each other. The cell models carry no delays until the
Liberty files exist, so the Merge delay is a parameter of the testbench,
0.403 ns. This is the slowest of the four merge_1 arcs in doc/sizing.rst (A
falling with B high), which ``make sizing`` measured on the schematic at the
typical corner only, and the merge_1 delays of the slow and fast corners are
not in the testbench yet. A case that stalls fails after 100 steps of 1 ns
with no port event, or after more than 256 port events (a clean case has
exactly 192).

``make testbench`` ran the 45 cases (9 power-up states by 5 orders) and
printed ``45 passed, 0 failed``. The testbench's own tests
(``tests/test_pipeline_tb.py``) apply planted faults to a copy of the
project and check that each one is reported. A Rendezvous model without its
clear fails 40 of 45 cases, a producer acknowledge without its Merge and a
stage acknowledge taken from the wrong Branch output fail all 45, and a
producer that ignores the turn token trips the skew assertion. The first of
these is also a signoff fault (``rendezvous_ignores_clear``). A T
flip-flop model that never toggles fails all 45 on the parity check.

The testbench does not yet check data values or run with the slow and fast
corners' delays, because the registers are not built yet and the models'
delays come from the typical Liberty file only. On zero-delay
models the two outputs of a Branch element are identical, so swapping them
is not caught.
