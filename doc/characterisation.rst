============================
gals12t characterisation
============================

The Liberty views of gals12t are written by the project's characteriser,
``python -m gals12t.characterise`` (``make liberty``), from ngspice runs on
the netlists that ``signoff extract signoff/gals12t.toml CELL`` writes into
build/extracted. The runs use the kit's continuous model library
(``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``), the one that
signoff simulates with, and one thread per ngspice process. Units,
thresholds and the driver ramp follow the kit's hd library
sky130_fd_sc_hd__tt_025C_1v80.

1. Library views
================

One whole library is written for each locked corner, named as the kit names
its files. The committed copies in lib/ are held to the rebuilt ones in
build/lib by signoff's rebuilt check (figures within 1 % or 0.5 ps), and
signoff/gals12t.toml names each as the ``lib`` of its corner. The corners
are listed below.

==============  =======  ========  ===============  ==================================
Corner          Process  VDD (V)   Temperature (C)  File
==============  =======  ========  ===============  ==================================
tt_025C_1v80    tt       1.80      25               lib/gals12t__tt_025C_1v80.lib
ss_100C_1v60    ss       1.60      100              lib/gals12t__ss_100C_1v60.lib
ss_n40C_1v60    ss       1.60      -40              lib/gals12t__ss_n40C_1v60.lib
ff_n40C_1v95    ff       1.95      -40              lib/gals12t__ff_n40C_1v95.lib
==============  =======  ========  ===============  ==================================

Times are in ns, capacitances in pF, voltages in V, currents in mA, leakage
in nW and internal energy in pJ. Delays are taken at 50 % of the supply and
transitions from 20 % to 80 %.

Every cell that is drawn is in every file. The cells that are not drawn yet
(transfer_1, dffdet_1, dff2_1) are not, and their liberty and arcs items
stand on the pending list.

2. Cell models
==============

Each cell with logic has a function file, cells/NAME/NAME.liberty.toml,
that gives every output's function and, for a cell with a state, the state
node, its next-state function and the input that clears it. Pins and their
order come from the extracted netlist, and the area from the cell's SIZE in
the library LEF. A function that names a pin the netlist does not have is
refused. The models are listed below.

======================  =========================================================================
Cell                    Liberty model
======================  =========================================================================
gals12t__inv_1          Y = !A
gals12t__buf_2          X = A
gals12t__branch_1       X1 = A, X2 = A
gals12t__merge_1        Z = A^B, one timing group of each sense for each input, as the kit's xor2
gals12t__rendezvous_1   statetable over A, B and CLR with internal node IQ, Z from state_function
gals12t__tff_1          ff ("IQ","IQ_N") clocked on T, next state !IQ, clear CLR, Q = IQ
gals12t__tie_1          HI = 1, LO = 0, leakage only
tap_2, fill_1 to fill_8 area and power pins only
======================  =========================================================================

The statetable of gals12t__rendezvous_1 is derived from its next-state
function, IQ' = !CLR & (A&B | A&IQ | B&IQ). A and B each have one
positive-unate arc to Z, from the states in which they move it. CLR has a
clear arc (timing_type clear, negative unate, Z falling) from the three
states that hold Z = 1, and a combinational arc for its fall with A = B = 1,
when Z rises. CLR also carries min_pulse_width and, against A and against B,
recovery_falling and removal_falling (section 3.6). Z is the cell's state
node, so each of these depends on the load on Z, and each of their tables
has that load as an axis.

gals12t__tff_1 is written as the kit writes sky130_fd_sc_hd__dfrtp_1, with
the clear active high. T carries ``clock : "true"``. Its arc to Q has
timing_type rising_edge and is non-unate: cell_rise is taken from the state
before the edge with Q = 0 and cell_fall from the state with Q = 1, both with
CLR low. CLR has two clear arcs (negative unate, Q falling), one for each
level of T, with ``when : "!T"`` and ``when : "T"``, each taken from the
state that holds Q = 1 at that level. The two states give delays within a
few ps of each other over much of the grid but different transitions. At
the typical corner, 33 fF and a CLR slew of 0.1225 ns, the
tff_clear_transition bench (section 3.1) gives 353.9 ps and 133.8 ps with T
low against 353.6 ps and 118.9 ps with T high, so one arc taken from the
slower state would misstate the other's transition by over 10 %. The
falling edges of T and CLR move no output. CLR carries recovery_rising and
removal_rising against T, and T and CLR carry min_pulse_width groups
(section 3.6).

A function file may hold a [state] table for a statetable or an [ff] table
with node, complement, clocked_on, next_state and clear, never both. A
[state] table may name as ``loaded`` the output that is the state node
itself, whose load then indexes the cell's constraint tables. A [held] table
gives the level of inner nets in every stable state, as a function of the
inputs and the state, for the operating points of section 3.6.
gals12t__tff_1 holds y2 = IQ and y1 = IQ ^ T. gals12t__rendezvous_1 names Z
as loaded and holds maj_n = !(A&B | A&IQ | B&IQ).

3. Method
=========

3.1 Arcs and side states
------------------------

The characteriser takes every input edge from every stable state of the
cell. An edge that moves an output is an arc of that output, grouped by
related pin, sense and type. Each table entry is the slowest side state of
its group: among the states that give the group's output edge, the one
with the largest delay at that grid point, whose transition and energy are
taken with it. A state cell is brought to each state by a path of input
vectors from a state that its inputs force (for the Rendezvous, CLR = 1 or
A = B), one input change at a time.

The path reaches each state a few ns before the edge, so nets that no
transistor drives in that state still carry charge from the path. The
tff_clear_transition bench (``python -m gals12t.clear transition``) checks
the clear arcs of gals12t__tff_1 against side states held as a chip holds
them. It solves the operating point with y1 and y2 held at the state's
levels (ngspice's ``.ic`` without ``uic``), runs every point of the 7 by 7
grid from T low and T high at once, and counts the table entries whose
delay or transition misses the held state's by more than 5 % or 2 ps.
Where a group allows two side states whose delays lie within that
tolerance of each other, the table must hold the larger transition. Its
spec row, tff_clear_transition, requires no miss at any corner. In the runs
of ``signoff sim signoff/gals12t.toml tff_clear_transition --corner C`` on
the committed files, the largest difference was 3.9 %, the transition with
T low at ss_100C_1v60 and 13.5 fF (118.7 ps in the table against 123.6 ps
held).

3.2 Index grids
---------------

Every delay, transition and energy table is 7 by 7. The input slews are
geometric from 0.01 ns to 1.5 ns (0.01, 0.02305, 0.05313, 0.1225, 0.2823,
0.6507, 1.5). The loads run from 0.5 fF to the output's max_capacitance,
geometric below and above the standard load of doc/sizing.rst (13.5 fF),
which is one of the seven. Where a cell has several outputs, each has its
own loads and a run loads every output at the same index.

3.3 max_capacitance and max_transition
--------------------------------------

The input pins and default_max_transition are 1.5 ns, the largest slew of
the tables. An output's max_transition is the same 1.5 ns, and its
max_capacitance is the load at which the slowest transition of any of its
arcs, driven at 1.5 ns, reaches 1.5 ns. It is found at each corner by a
probe deck that drives every arc at 1.5 ns into 30 fF and 90 fF and
interpolates, or extends, the slowest transition to 1.5 ns. The last column
of the tables then lies at max_capacitance, and the characteriser refuses to
write a library in which the slowest transition there is more than 5 % from
1.5 ns. tests/test_liberty_views.py holds every committed file to the same
rule, and tests/test_characterise.py checks the rule just past 5 % on both
sides.

3.4 Runs
--------

An input edge is a straight ramp between the rails that lasts slew / 0.6,
the driver that signoff's arcs check assumes by default. Each output carries
a capacitor of the point's load. Before the edge every output must lie
within 2 % of the supply of its expected level, and after the window within
2 % of its new one, or the run is an error. The window after the ramp is
2.5 times the slowest delay plus transition that the probe measured at that
load, plus 0.3 ns.

The runs of a cell at a corner are batched into one ngspice deck, which
reads the models once and then alters the sources and loads before each
transient. Small cells share a deck (up to 16 transistors), each with
supplies of its own, and every other cell of the deck is held still. A pool
of decks runs with as many ngspice processes as ``--jobs`` gives (CI passes
2), each in a run folder of its own under build/characterise.

Every transient runs with a largest time step of 100 ps and ``trtol=2``,
which lets ngspice's truncation error control place the steps.
tests/test_characterise.py runs the fastest and the slowest edge of the
extracted inverter at that step and at 1 ps, and holds every delay and
transition within 1 % or 0.5 ps of the fine run. A figure also depends a
little on the length of its run, through the step control. Between two
builds whose probes gave different windows, the inverter's delays and
transitions at the point of section 5 moved by up to 0.1 %.

A measurement that never crosses its threshold, an ngspice error inside a
run, a failed or unfinished deck, a missing or garbled figure and a level
that has not settled are each an error that names the run, and no Liberty
file is written.

3.5 Capacitance, energy and leakage
-----------------------------------

Pin capacitance is charge over swing: the charge that the input source
delivers over the edge and the window after it, divided by the supply. It
is taken at the third slew (0.05313 ns) and the standard load, for every
edge of the pin from every stable state, whether it moves an output or
not. rise_capacitance and fall_capacitance are the means of each edge, and
capacitance is their mean.

Internal energy is the energy drawn from VPWR and VPB over the window, less
the leakage power of the final state over the window, and less C VDD^2 for
an output that rises into the load C. Where one edge moves two outputs
(gals12t__branch_1), the energy is shared equally between them. rise_power
and fall_power are indexed by the output's edge.

Leakage is the power drawn from VPWR and VPB in every stable state, inputs
and state together, and cell_leakage_power is their mean. A node that is
held only through a transistor in subthreshold settles as 1/t, and
trapezoidal steps ring on it, so each state is held for 100 us under Gear
integration with a current tolerance of 1 fA, and the current is read at
the end. gals12t__tie_1 has no path for a static current in its extracted
netlist, which holds no well diode, so its figure (about 1e-7 nW) lies below
that tolerance and stands for zero.

3.6 Recovery, removal and pulse width
-------------------------------------

A cell with a clear has the constraint groups below. Every time is taken
between the 50 % points of the two input edges, each a straight ramp of
slew / 0.6 as in section 3.4, and a positive value means that the second
edge named comes later.

======================  =====  ================  ===========  ================  ===============================
Cell                    Pin    timing_type       Related pin  Table             Time
======================  =====  ================  ===========  ================  ===============================
gals12t__tff_1          CLR    recovery_rising   T            fall_constraint   from CLR falling to T rising
gals12t__tff_1          CLR    removal_rising    T            fall_constraint   from T rising to CLR falling
gals12t__tff_1          CLR    min_pulse_width   CLR          rise_constraint   from CLR rising to CLR falling
gals12t__tff_1          T      min_pulse_width   T            rise_constraint   T high pulse
gals12t__tff_1          T      min_pulse_width   T            fall_constraint   T low pulse
gals12t__rendezvous_1   CLR    recovery_falling  A, B         fall_constraint   from CLR falling to A (B) falling
gals12t__rendezvous_1   CLR    removal_falling   A, B         fall_constraint   from A (B) falling to CLR falling
gals12t__rendezvous_1   CLR    min_pulse_width   CLR          rise_constraint   from CLR rising to CLR falling
======================  =====  ================  ===========  ================  ===============================

The races are found from the cell model. A recovery and a removal are the
two orders of CLR's fall and one other input's edge, from a stable state
with CLR high, where the two orders leave the outputs at different levels.
A pulse is a CLR pulse (and, for an ff, a clock pulse of either level) from
a stable state with CLR low whose outputs it moves.

For gals12t__tff_1, recovery is the least time by which CLR must fall before
T rises for the edge of T to toggle Q. Removal is the least time by which
CLR must fall after T rises for that edge to be ignored, so that Q stays at
0. Both races start from T = 0 with CLR high. For gals12t__rendezvous_1,
both races start from A = B = 1 with CLR high and Z = 0. Recovery is the
least time by which CLR must fall before A (or B) falls for Z to rise and
stay at 1. Removal is the least time by which CLR must fall after A (or B)
falls for Z to stay at 0, which is the condition of doc/hazards.rst section
4.3 that CLR falls only after maj_n has followed the input. Between the two
lies a window of a few ps in which Z glitches or has not settled at the
reading.

Each recovery and removal is searched after several histories of its
starting state. In the first, CLR has been high since the operating point.
Each other history reaches the starting state by one input edge from a
stable state that the cell holds, held: CLR's rise (from Q = 0 and from
Q = 1 of the T flip-flop, from A = B = 1 with Z = 1 of the Rendezvous), or
the edge of another input while CLR is high (T falling, A or B rising). A
held state is the operating point solved with the [held] nets at their
levels and then let go (ngspice's ``.ic`` without ``uic``), which is where
a long hold leaves every other node. The edge has the slew of its pin in the
race, or a 20 ps ramp for a pin that does not race. The hold runs from its 50 %
point to the start of the race's first edge. After CLR's rise it is CLR's
min_pulse_width at its slew (and load), or the window of section 3.4 where
CLR's rise moves an output, so that every race starts settled. After another
input's edge it is that window.

CLR's rise leaves charge on the pull-down stack of m2 of the T flip-flop,
which no transistor drives while CLR is high and which leaks away only
slowly. After a short clear from Q = 0 the cell therefore leaves the clear
sooner than after an endless one, which makes the removal later, and after
a clear from Q = 1 it toggles later, which makes the recovery later. A
shorter hold leaves more of that charge, and the clear that has been high
since the operating point stands for the longest hold. In the Rendezvous,
A's rise under CLR makes the recovery against A later than an endless clear
does at most points. The table takes, at each point, the latest of the
boundaries. The
cell cannot take an edge both ways, so the removal never lies below the
recovery with its sign changed.

A pulse width is the least width of a pulse whose outputs end as its two
edges say. A high pulse on T toggles Q from either state, a low pulse on T
is followed by a toggle on its rising edge, and a CLR pulse clears Q = 1
with T low and with T high, and Z = 1 with A = 1, B = 0 and with A = 0,
B = 1. The table gives the greater of the two states at each point. The
T flip-flop's recovery and removal are 3 by 3 tables indexed as the kit's
vio_3_3_1 template (index_1 the related pin's slew, index_2 CLR's slew), and
its pulse widths are 3-point tables indexed as constraint_3_0_1, at the
slews 0.01, 0.5 and 1.5 ns. The two edges of a pulse are added and clipped to the rails,
so a pulse narrower than its ramps is a triangle that never reaches the
rails. This is why the widths at 0.5 and 1.5 ns can lie below slew / 0.6.

Z is the state node of gals12t__rendezvous_1, so a load on Z slows both its
fall under CLR and its rise after it, and moves every race of CLR. At the
typical corner with 10 ps slews, the least CLR width in
lib/gals12t__tt_025C_1v80.lib is 0.109 ns at 0.5 fF and 0.634 ns at 172.5
fF, and the window of CLR's release against B moves from about 40 ps after
B's fall to about 610 ps before it. The Rendezvous's constraints are
therefore searched at each of the seven loads of Z's delay tables, and each
table has that load as its last axis (related_output_pin Z, variable
related_out_total_output_net_capacitance), from which OpenSTA reads the
load on the net that Z drives. The templates are constraint_3_7_1 (CLR's
slew, Z's load) and vio_3_3_7_1 (the related pin's slew, CLR's slew, Z's
load), and each string of a recovery or removal table holds one pair of
slews with its values over the loads. Each trial of a load uses the settle
time and window of the delay runs at that load.

A trial passes when, at the reading time, every output lies within 10 % of
the supply of the level that the two edges in their stated order give. Where
that level equals the output's level before the first edge (the removal),
the output must also never cross half the supply after the first edge
begins. An output that does not lie within 10 % of the supply of its level
when the race begins is an error. The reading time is the end of the later
ramp plus the window of the delay runs at the least load (section 3.4). Q
carries 0.5 fF, the least load of the delay tables, and Z of the Rendezvous
the load of its trial.

The boundary is searched by bisection in one ngspice process per cell and
corner, and one more for each held state of section 3.6's histories. Each
reads the models once and runs each trial as the result of the last one
asks (ngspice in pipe mode). Each search checks both ends of its
bracket first. A bracket whose ends both pass or both fail is moved
outwards, doubling its width, at most 6 times and never past 5 ns. A search
that still holds no boundary, or whose low end passes while its high end
fails, is an error and no library is written. The bracket is then halved, at
most 10 times, until it is narrower than 1 ps or 1 % of the gap, and the
passing end is kept. The first point of a table starts from a bracket of
+-0.512 ns, and every later point from its neighbours: a plane through three
found points with +-8 ps, or the nearest point with +-8 ps plus a quarter of
the change in ramp. A removal starts from its recovery with the sign changed,
and the second state of a pulse from the first state's width. Each history
of a recovery or removal is tried at the latest boundary found so far at
the point, and is searched above it only where it fails there. The deck of
a held state's process holds that state's ``.ic`` line.

The Liberty value is the passing end plus a margin of 2 ps or 2 % of its
magnitude, whichever is larger. The value therefore lies past the true
boundary by the margin plus at most the final bracket width, and is never
padded further. signoff's arcs check requires the cell to work at the value
and to be disturbed 30 % short of it, which this margin leaves room for.

The tff_clear_race bench (``python -m gals12t.clear race``) checks every
recovery and removal point of a corner's file apart from the characteriser.
It lets CLR rise from Q = 0 and from Q = 1 held, with T low, holds it high
for 5 ns, and runs each race at the table value moved by 5 % or 2 ps towards
more time, with a largest time step of 5 ps. It counts the points at which
either cell misses and searches the boundary of each miss. Its spec row,
tff_clear_race, requires no miss at any corner, and the runs of ``signoff
sim signoff/gals12t.toml tff_clear_race --corner C`` on the committed files
found none. The bench does not run the shorter holds down to CLR's
min_pulse_width, nor a clear that rises with T high and T falling under it.

The rendezvous_clear bench (``python -m gals12t.release``) measures the
Rendezvous's constraints at the library's standard conditions: Z into the
standard load (three inputs of sky130_fd_sc_hd__inv_2), every edge 50 ps
and a largest time step of 5 ps. From a held Z = 1 with A or with B high it
searches the least CLR pulse that leaves Z at 0, the larger of the two
states being the figure. After CLR has risen from a held A = B = 1 and
stayed high for 5 ns, it searches the least recovery and removal of CLR's
fall against the fall of A and of B. Each search ends at 0.5 ps. The bench
tries each figure at the corner's table, read at 0.05 ns slews and 13.5 fF
and moved by 5 % or 2 ps towards more time, and its spec row,
rendezvous_clear, requires no miss at any corner. The figures of ``signoff
sim signoff/gals12t.toml rendezvous_clear`` on the committed files are
given below in ps, each with its table value, and none missed.

==============  ==============  ==============  ==============  ==============  ==============
Corner          CLR width       Recovery, A     Removal, A      Recovery, B     Removal, B
==============  ==============  ==============  ==============  ==============  ==============
tt_025C_1v80    150.7 (159.0)   21.5 (26.0)     -21.0 (-13.0)   2.7 (3.7)       -2.6 (4.0)
ss_100C_1v60    225.7 (236.2)   20.9 (32.4)     -20.6 (-14.1)   -5.0 (-2.0)     5.5 (10.5)
ss_n40C_1v60    206.3 (215.8)   8.8 (30.8)      -3.9 (6.6)      -9.9 (-5.9)     14.1 (18.6)
ff_n40C_1v95    112.1 (118.6)   21.8 (23.5)     -21.5 (-14.0)   8.4 (8.4)       -7.7 (-1.7)
==============  ==============  ==============  ==============  ==============  ==============

The bench runs one history of the races, CLR's rise from A = B = 1, and one
point of each table. A and B rising under CLR, which the characteriser also
takes, and the other slews and loads are left to the characteriser and to
signoff's arcs check.

4. Verilog delays
=================

``python -m gals12t.specify`` writes the specify block of every model in
cells/NAME/NAME.v from the typical file, lib/gals12t__tt_025C_1v80.lib, and
marks the block as generated. Each path (PIN => OUTPUT) takes its rise and
fall delay from the cell_rise and cell_fall tables at the fourth slew
(0.1225 ns) and the standard load (13.5 fF), the larger of two groups where
a pin has two (merge_1's two senses, rendezvous_1's clear and release of
CLR, tff_1's clears with T low and with T high). An arc whose groups are all
rising_edge is written as an edge path, ``(posedge T => (Q : T))``, with
both delays. An arc whose groups are all clear is written as ``(posedge CLR
=> (Q +: 1'b0))``, with the fall delay alone (negedge for a positive-unate
clear, and 1'b1 with the rise delay for a preset). Yosys refuses the ``-:``
polarity, so it is not used. tests/test_specify.py holds the committed
models to the committed typical file.

5. Cross-check
==============

A second ngspice deck, benches/characterise/gals12t__inv_1.check.sp, was
written apart from the characteriser. It runs one transient of the extracted
inverter (tests/fixtures/characterise/gals12t__inv_1.spice) with a 1 ps step
and measures each figure by its own .meas lines at 0.05313 ns and 13.5 fF,
at the typical corner. tests/test_characterise_check.py compares it with the
committed typical file, within 3 % or 2 ps for delays and transitions and
5 % for capacitance and the energy sum, and checks that cell_rise and
cell_fall differ by more than that, so a swapped edge fails. The figures of
its run are given below.

==================  ===========  ===========  ==========
Figure              Deck         Liberty      Difference
==================  ===========  ===========  ==========
cell_rise (ns)      0.14333      0.14383      -0.35 %
cell_fall (ns)      0.07305      0.07312      -0.09 %
rise_transition     0.15810      0.15864      -0.34 %
fall_transition     0.06364      0.06385      -0.33 %
capacitance (fF)    2.6838       2.6777       +0.23 %
rise_power (fJ)     7.793        7.779        +0.17 %
fall_power (fJ)     -0.648       -0.641       -1.1 %
rise plus fall      7.144        7.138        +0.09 %
==================  ===========  ===========  ==========

The two decks agree to well under 1 % on every figure but the split of
energy between the edges, which the test holds only loosely, so a factor of
2 or a swapped edge would fail by far.

A second search, tests/cases/characterise/gals12t__tff_1.recovery.sp, checks
one constraint, the recovery after an endless clear. It runs the T
flip-flop's schematic at the typical corner with 10 ps slews on both pins
and a 1 ps step, and halves its own bracket (-0.3 to 0.7 ns) in ngspice's
control language down to 0.5 ps, reading Q 2 ns after T's edge against 90 %
of the supply. tests/test_characterise_check.py runs the characteriser's
search at the same point and requires the two boundaries to agree within 2 %
or 2 ps. They agree to under 1 ps (116.5 ps against 116 to 117 ps). The
boundary is far from zero, so a factor of 2 or the removal's order of edges
would fail.

The recovery and removal after CLR has risen from a held state and stayed
high for 5 ns are checked at every point by the tff_clear_race bench
(section 3.6).
The Rendezvous's least CLR width, recovery and removal at the standard load
are measured apart from the characteriser by the rendezvous_clear bench
(section 3.6).

6. Run time
===========

The run time was measured with ``python -m gals12t.characterise.benchmark``,
which pins the characteriser to two cores, runs it with two workers over
every drawn cell at the four corners, and times one model load of each
corner on its own. The figures of an early run, on this machine with no
other work running, are given below.

==========================================  ==========
Figure                                      Value
==========================================  ==========
Cells drawn                                 11
Transients (probe, tables and leakage)      4,660
Wall time on two cores                      145.3 s
Time of all decks, summed                   287.1 s
Model load, mean of four corners            7.65 s
Deck time per run and transistor            2.04 ms
==========================================  ==========

The same work took 221.4 s as the liberty stage of ``bash .ci/run`` on a
fresh clone pinned to two cores, and 233.5 s in an earlier benchmark run
while other work shared the machine, so the time varies by some 60 % from
run to run here.

The first release adds four cells that are not drawn yet. The benchmark
projects each from its schematic's transistor count, the arcs of its
planned Liberty model (architecture.md, section 7.2) and its constraint
tables, each 3 by 3 points with 10 bisection steps and no bracketing (for
gals12t__tff_1, its bracketed searches), at the measured time per run and
transistor and one model load per corner. The projection of the run above
is given below, with the T flip-flop's row counted anew at that run's rates.

=====================  ===========  ===============  ================  ==========  =============
Cell                   Transistors  Delay runs       Search runs       All runs    Deck time (s)
=====================  ===========  ===============  ================  ==========  =============
gals12t__tff_1         39           196 per corner   288 per corner    1,936       185
gals12t__transfer_1    114          294 per corner   450 per corner    2,976       723
gals12t__dffdet_1      36           196 per corner   360 per corner    2,224       194
gals12t__dff2_1        52           98 per corner    360 per corner    1,832       225
=====================  ===========  ===============  ================  ==========  =============

With the cells drawn so far, the first release comes to about 808 s (13.5
minutes) on two cores, and the slower earlier run projected 1,338 s (22.3
minutes) with the T flip-flop's earlier entry. Both lie within the stage's
25 minutes, the slower one with little margin. The projection assumes that a
run's time grows with the transistor count as it does from the inverter to
the Rendezvous, and that a constraint run costs as much as a table run. The
Transfer element's delay line makes its transients longer than that, so the
figure must be measured again when the sequential cells are characterised.

The projection of gals12t__tff_1 now counts its built searches: 36 searched
points per corner (two 3 by 3 tables and six 3-point chains) at 8
transients each, the mean of the bracketed searches, against 450 before
bracketing. The T flip-flop itself was characterised alone at the four
corners, pinned to two cores with two workers, on its schematic copied into
build/extracted in place of an extraction, while other work shared the
machine. The figures of that run are given below.

=============================================  ==========
Figure                                         Value
=============================================  ==========
Transients (probe, tables, leakage, searches)  1,998
Search transients, four corners                1,126
Wall time on two cores                         477.8 s
Table decks, summed                            458.7 s
Search sessions, summed                        431.5 s
=============================================  ==========

Its decks take three to five times what a projection gives (185 s above, 300 s
at the rates of a later, slower benchmark run), because its runs reach most
states through two to four input vectors, each held for the settle time, and
its transients cost more per transistor than those of the inverter and the
Rendezvous. Put in place of its projection in that later run, whose release
came to 1,316 s, the measured run brings the first release to about 1,640 s
on two cores. That is over the stage's 25 minutes, so the flip-flops' table
runs must be made shorter before transfer_1, dffdet_1 and dff2_1 are
characterised.

With the drawn and extracted T flip-flop, the liberty stage of a CI run on a
fresh clone, pinned to two cores (commit fa2523b), took 733.0 s for the
twelve drawn cells, against 195.7 s for the eleven before it, so the T
flip-flop alone costs about 537 s. If the other sequential cells cost as
much per transistor (about 13.8 s), the first release comes to about
3,500 s, well over the stage's 25 minutes and close to CI's whole hour.
This stands open under study:characterisation_time.

The Rendezvous's constraint searches at seven loads of Z (section 3.6) take
about 3,800 transients and 310 to 390 s of deck time at each corner. With
them, the liberty stage of a CI run on a fresh clone pinned to two cores
(commit 0780420) took 1,397.3 s for the twelve drawn cells, and the whole
test stage 2,561.2 s. The benchmark, run at the same time on two other
cores, took 1,386.3 s for 22,088 transients (2,771.2 s of decks, 6.28 ms per
run and transistor) and projected the first release to 3,295.8 s.
