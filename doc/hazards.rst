=======================
gals12t hazard study
=======================

The control elements of the library are Merge, Branch, Rendezvous with a
clear, the T flip-flop with a clear, and the Transfer element, which holds a
RUN gate, two T flip-flops, a delay line and a COMPLETE gate. Each is built
from static CMOS stages whose next-state equations come from the report
*Design of Control Modules for Use in a Globally Asynchronous, Locally
Synchronous Design Methodology* (section 2). Every element of the first
release is free of combinational hazards on its equations and on the stages
of its schematic. The T flip-flop, and with it the two inside the Transfer
element, has the essential hazard of every toggle, which is replaced by a
bounded-delay assumption (section 5.4). Where an input may move before the
stages have settled, the timing condition that the element needs is stated
with it (sections 4.3, 5.5 and 6.2).

No element is drawn before its equations are proved. ``gals12t/hazards``
derives the equations from each element's state graph, compares them with
the report's with z3, checks them with z3 for combinational hazards under the
element's environment, checks the gate-level structure of the schematic in
the same way, and runs Unger's ternary test for essential hazards. The
command, its exit codes and the verdicts are in section 7.

1. Method
=========

1.1 State graphs and environments
---------------------------------

Each element has a specification ``cells/NAME/NAME.hazard.toml`` that lists
its inputs, outputs and state variables, its environment, the report's
equations and the reachable state graph. A code gives one bit per signal. An
edge changes one output or state variable, or one input in a single-input
environment. In a multiple-input environment an edge may change several
inputs together. Inputs change only in stable states, except inputs that the
specification lists as free, which may move while an output settles. The
reader refuses a graph in which a move withdraws another signal's
excitation. Signals that are excited together may also move together, so
those simultaneous changes are added as transitions.

The report's Petri nets (Figures 5a, 6a and 7a) are not part of the text of
the report that the project holds, so each graph is written from the
element's description in section 2 of the report.

1.2 Equations
-------------

The next-state equation of each output and state variable is derived from
the graph by a Quine-McCluskey reduction. The cover is the smallest set of
prime implicants, then the one with the fewest literals, that holds every
on-set point and every static-1 transition inside one product. Unreachable
codes are don't-cares. z3 then proves that the derived equation equals the
report's on every reachable state. Where the project adds a clear, the
report's equation holds only while the clear is low, so the comparison is
limited to those states (the ``where`` key). The study prints in how many
reachable states the limit holds, and fails a limit that holds in none,
because nothing would then be compared. The cover that the schematic
implements is given in the specification where it differs from the derived
one, and z3 proves that it equals the graph on every reachable state.

1.3 Hazards of the equations
----------------------------

Every transition of the graph is a transition of the next-state logic. For a
transition from a to b over the cube C, a two-level cover is hazard-free when
the following holds (S. M. Nowick and D. L. Dill, *Exact Two-Level
Minimization of Hazard-Free Logic with Multiple-Input Changes*, IEEE
Transactions on Computer-Aided Design, the hazard-free covering theorem).

* A static-1 transition has one product that holds 1 over all of C.
* A static-0 transition has no product that can become 1 in C.
* A dynamic transition with 1-end e has each product that can become 1 in C
  also holding e, and each point of C where the cover is 1 sharing one
  product with e.

A product that holds both polarities of a changing variable counts as able to
become 1, as in a ternary simulation. Each condition is a z3 query for a
counterexample, repeated with each found transition excluded until it is
unsatisfiable. Each query is limited to 1,000,000 z3 resource units (rlimit),
which is a count and not a time. A query that returns unknown or hits the
limit ends the study with an error.

1.4 Gate-level structure
------------------------

The gate-level structure is the list of static CMOS stages of the schematic,
each one inverting stage over AND and OR of nets (an inverter, NOR, AOI or a
complex gate). The loops are cut at the graph's outputs and state variables,
and the rest must be free of loops. A stage that no other stage reads and
that is not a graph signal is an output stage (the T flip-flop's Q, the
Transfer element's RUN), and the specification gives its function over the
graph signals (``gates.outputs``). The check has four parts.

* Function. At every reachable state the stages give each graph signal's
  driver the next value of the graph. Every output stage gives its function
  of the present or of the next graph values, which are equal in every
  stable state.
* Hazards. Each stage is atomic with any delay, and each branch of a net has
  its own delay. For each transition of the graph, every net is classed as
  stable, clean (one change) or hazardous. A stage whose clean inputs switch
  in any order is clean when its output is constant over the cube of its
  inputs (static), or when its output, once at its end value, stays there on
  every further switch (dynamic). A hazardous input spoils the output unless
  the stage ignores it over the whole cube. A hazard on a graph signal's
  driver or on an output stage fails the element. A hazard on an inner net
  that no later stage lets through is listed as masked.
* Schematic. ``cells/NAME/NAME.spice`` is read, the channel-connected group
  of each output net is found, and the group is evaluated at every input
  level with every conducting device, whatever its kind. A stage that both
  rails reach fights (a supply short), one that no rail reaches floats, and
  one that reaches a rail only through a device of the other kind (an nfet
  to VPWR or a pfet to VGND) gives a degraded level. Each is refused. Each
  stage must read the same nets and give the same function as the list. A
  stage over 12 inputs is refused, so each check visits at most 4,096
  points. The Transfer element's schematic is compared part by part through
  net maps.
* Early inputs (section 1.5).

1.5 Inputs that move before the stages settle
----------------------------------------------

The hazard check above starts every transition from settled stages. The
environment of a state graph waits only for the graph signals, so an input
may move while an inner stage still settles from the move before, and a free
input may move while a graph signal is still excited. The study therefore
takes every pair of consecutive moves of the graph whose second move changes
an input. The inner stages that the first move changes are late in the
second: each keeps its old value and may settle at any time. A hazard on a
graph signal's driver or an output stage in that case is a timing
condition: the input must wait for the late stages. The specification states
each such condition with its state, its input change, the stages it waits
for and its reason (``gates.condition``). The study fails an element with a
condition that is found and not stated, or stated and not found. The
analysis looks one move back. Elements without a state graph (the test
cases of single gates) are not analysed, because their inputs wait for
every stage.

1.6 Library coverage
--------------------

Each report element of the library (Merge, Branch, Rendezvous, T
flip-flop, Transfer, and in the next release Decision, Interlock and Call)
whose schematic exists in ``cells/`` must be in the stage list of a
specification that the study read. An element without one fails. A table
or key that the reader does not know is refused, so a misspelt ``[gate]``
cannot skip the gate level.

1.7 Essential hazards
---------------------

Essential hazards are reported apart. Unger's ternary test is run on the
equations (each graph signal delayed) and on the stages (each stage
delayed). For every input change from a stable state, algorithm A sets the
changing inputs to X and widens every delayed signal to X where it may
change, and algorithm B then sets the inputs to their new values and
iterates to a fixed point. A graph signal still at X marks a possible
essential hazard or critical race. Both algorithms settle within one pass per
signal, and the run stops with an error after four times that count. The
flow-table test of the same name is also run: from every stable state where
the environment allows an input to change three times, one change and three
changes must end in the same stable state.

Each flagged essential hazard is named by its stable state, the input
change and the signals that it leaves unknown (or that differ between one and
three changes). A specification must state a bounded-delay assumption for
each, listing every hazard that it covers (``[[essential]]`` with
``hazards``). A flagged hazard that no assumption lists fails the element, and
so does a listed hazard that is not flagged. An assumption for the changes of
T therefore never covers a hazard on another input.

2. Merge element (gals12t__merge_1)
===================================

Merge joins two 2-phase request lines into one. A transition on A or B causes
one transition on Z (Eq. 3, c' = a xor b, section 2.3 of the report). The
element has no feedback path and is hazard-free only when one input changes
at a time, so the environment is single-input change. The reachable states
are listed below, coded as (A, B, Z).

=========  =========  ===============
Code       State      Successors
=========  =========  ===============
000        stable     100, 010
011        stable     111, 001
101        stable     001, 111
110        stable     010, 100
100        Z excited  101
010        Z excited  011
111        Z excited  110
001        Z excited  000
=========  =========  ===============

The derived equation is Z' = !A & B | A & !B, which equals Eq. 3 on all eight
states. The schematic is a NOR2 (nor_out = !(A | B)) followed by an AOI21
(Z = !(nor_out | A & B)).

3. Branch element (gals12t__branch_1)
=====================================

Branch passes one input to two outputs through two separate buffers (Eq. 4,
b' = a and c' = a, section 2.4 of the report). A change of A excites X1 and
X2, which move in either order or together, and A changes again only when
both have moved. The graph has 8 states, 2 of them stable, and 12
transitions, 2 of which move both outputs together. The derived equations are
X1' = A and X2' = A, equal to Eq. 4. Each buffer is two inverters
(x1b = !A, X1 = !x1b and x2b = !A, X2 = !x2b), so a load on one output never
slows the other.

4. Rendezvous element (gals12t__rendezvous_1)
=============================================

4.1 Behaviour and environment
-----------------------------

The Rendezvous raises Z after both inputs have risen and lowers it after both
have fallen (Eq. 5, c' = ab + ac + bc, section 2.5 of the report). The
project adds a clear, Z' = !CLR (AB + AZ + BZ), because a Rendezvous that
powers up high would otherwise keep Z through the pipeline's clear.

The environment is multiple-input change, coded as (A, B, CLR, Z). With CLR
low, an input that differs from Z may move towards !Z alone or together with
the other input, and an input that has moved may move back before Z does.
The two inputs never move in opposite directions together, because the
middle point of such a change excites Z. CLR rises in any stable state. While
CLR is high, Z falls and A and B may move alone or together in any direction,
also while Z is still falling, which is the case inside the Transfer element
where the clear moves both inputs of the COMPLETE gate. CLR falls with Z low
and the inputs steady. The graph has 16 states, 10 of them stable, and 54
transitions.

4.2 Equations and structure
---------------------------

The equations are compared below.

==========  ==================================================  ======================
Equation    Text                                                Source
==========  ==================================================  ======================
Derived     Z' = B & !CLR & Z | A & !CLR & Z | A & B & !CLR     state graph
Report      Z' = A & B | A & Z | B & Z                          Eq. 5, where CLR = 0
Schematic   Z' = !CLR & (A & B | A & Z | B & Z)                 two stages below
==========  ==================================================  ======================

The schematic is a majority gate with Z fed back, maj_n = !(A & B | A & Z |
B & Z), and a NOR2 output stage, Z = !(maj_n | CLR). The opposite change of
both inputs while CLR is high can glitch maj_n, which the NOR2 masks while
CLR holds Z low. These four transitions are listed as masked.

4.3 Release of the clear
------------------------

While CLR is high, A, B and Z move and maj_n follows them one stage later.
If CLR falls before maj_n has settled, the NOR2 sees maj_n and CLR both low
and Z can rise for a moment. The study finds this in five pairs of moves, one
for each way of reaching the three states in which CLR may fall with an input
high or with both low (A B CLR Z = 0010, 1010 and 0110). The element
therefore needs the following condition, which the specification states for
each of the three states.

   CLR falls only after maj_n has followed the last move of A, B and Z.

Inside the Transfer element the COMPLETE gate has the same structure, and its
clear falls only after the minimum width of CLR, which covers the clear of
both flip-flops that drive it. For gals12t__rendezvous_1 the Liberty views
give CLR's min_pulse_width, which covers the fall of Z under CLR, and its
removal against the falls of A and B (doc/characterisation.rst, section
3.6).

5. T flip-flop (gals12t__tff_1)
===============================

5.1 Behaviour and environment
-----------------------------

Q toggles on each rising edge of T and CLR clears it. The report gives the
T flip-flop of the Transfer element as Eq. 1 (section 2.1), with x, y1 and y2
named T, y1 and y2 here and y2 as the output.

.. code-block:: text

   y1' = !T & y2 | y1 & y2 | T & y1
   y2' = !T & y2 | !y1 & y2 | T & !y1

T toggles y2 on its rising edge, and y1 follows y2 on its falling edge. The
project's clear sets y1 and clears y2. That is the stable state of T = 1 with
Q = 0, so a clear released with T high or low leaves Q at 0 and never toggles
it. CLR changes only while T is steady and the element is stable, and T may
change while CLR is high. The environment is single-input change, coded as
(T, CLR, y1, y2). The graph has 15 states, 6 of them stable, and 23
transitions, one of which moves y1 and y2 together under CLR.

5.2 Equations
-------------

The derived equations equal Eq. 1 on every reachable state with CLR low. The
cover that the schematic implements adds the clear, as follows. The product
T & y1 holds y1 while CLR falls with T high.

.. code-block:: text

   y1' = CLR | !T & y2 | y1 & y2 | T & y1
   y2' = !CLR & !T & y2 | !CLR & !y1 & y2 | !CLR & T & !y1

5.3 Structure
-------------

The stages of the schematic are listed below.

======  =================================================  ==================================
Net     Stage                                              Role
======  =================================================  ==================================
tb      !T                                                 T buffer, so the pin loads one inverter
tp      !tb                                                true phase of T
clrb    !CLR                                               clear, active low
n1      !(CLR | tb & y2 | y1 & y2 | tp & y1)               complement of y1's next state
y1      !n1                                                state variable
y1b     !y1                                                !y1 for y2's gate
m2      !(clrb & (tb & y2 | y1b & y2 | tp & y1b))          complement of y2's next state
y2      !m2                                                state variable
Q       !m2                                                output, outside the loop
======  =================================================  ==================================

y2's gate reads !y1 from its own inverter on y1 and never n1. When T falls,
tb rises and n1 falls one stage later, so a tb branch to m2 that lags n1 would
glitch y2. The gate-level check finds exactly this hazard on both falling
edges of T when m2 reads n1 (test case ``tff_next_state``), while the
equations pass.

5.4 Essential hazard and its assumption
---------------------------------------

A toggle's flow table has an essential hazard by nature. From T = 0 with
y1 = y2 = 0, one change of T ends in y2 = 1 and three changes end in y2 = 0.
Unger's ternary test leaves y1 and y2 at X after every change of T, on the
equations and on the stages, so no realisation passes it under unbounded
delays. The changes of CLR pass. The study replaces the unbounded-delay model
by the following assumption.

   Every branch of the T fork (tb and tp at the gates of n1 and m2) settles
   before the first state variable that the change excites (y1 or y2)
   crosses half the supply.

The tightest case is the falling edge of T with Q = 1. tb rises at n1 and m2,
n1 falls and y1 rises, and y1b falls at m2, where tb must already be high.
The margin is three stages (n1, y1 and y1b) less the skew between the two
branches of tb. The assumption names the four changes of T that the study
flags.

The margin is measured by the bench tff_race (``gals12t/toggle.py`` with the
deck ``benches/toggle/gals12t__tff_1.sp``). signoff runs it once per corner
and mismatch sample on the netlist that it supplies, and the bench prints
tff_race.margin_ps for spec row toggle_margin, which requires at least 20 ps
in every one of 30 mismatch samples at ff_n40C_1v95. For each change of T,
the margin is the time from the later of the last 50 % crossings of tb and
tp, each in the direction that the change gives it, to the first 50 %
crossing of the state variable that the change excites. The figure is the
least margin over the four changes.

The bench counts y1 and y2 as the state variables. n1 and m2 drive only the
inverters of y1, y2 and Q and no gate that the fork reaches, so a late branch
can meet the feedback only after y1 or y2 has crossed. y1b follows y1 and is
never first. With C-only parasitics every net of the extracted cell is one
node, probed by its schematic name (``v(xdut.tb)``), so each branch is read
at the gates of n1 and m2 at once.

The stimulus is listed below. Every input edge is a straight ramp between the
rails over slew / 0.6 with a slew of 50 ps (20 % to 80 %), Q carries the
standard load of 13.5 fF (doc/sizing.rst), and the transient runs with a
1 ps maximum step. Each change is measured in a window that ends 0.1 ns
before the next one.

=========  =========  =================  =
Time (ns)  Input      T CLR y1 y2 after  Q
=========  =========  =================  =
0          CLR high   0110               0
0.5        CLR falls  0000               0
2          T rises    1001               1
4          T falls    0011               1
6          T rises    1010               0
8          T falls    0000               0
=========  =========  =================  =

A run fails and prints no figure when ngspice ends with an error, when a measurement is
missing, failed or garbled, or when the log lacks the bench's closing line.
It also fails when y1, y2 or Q lies more than 10 % of the supply from its
expected level before a change or at the end, and when the state variable
that a change must hold crosses half the supply.

The margins without mismatch are given below in ps, from ``signoff sim
signoff/gals12t.toml tff_race --corner CORNER --samples 0`` on the netlist
that ``signoff extract`` writes from the drawn cell and, with
``--schematic``, on the schematic. The four changes are those of the
extracted cell.

============  =========  =========  =========  =========  =========  =========
Corner        Rise 0000  Fall 1001  Rise 0011  Fall 1010  Schematic  Extracted
============  =========  =========  =========  =========  =========  =========
tt_025C_1v80  256.59     152.22     394.76     303.57     99.07      152.22
ss_100C_1v60  415.35     239.94     625.12     484.04     152.46     239.94
ss_n40C_1v60  430.40     250.35     798.23     623.48     154.19     250.35
ff_n40C_1v95  182.62     117.44     278.05     215.63     77.90      117.44
============  =========  =========  =========  =========  =========  =========

Across 30 mismatch samples at ff_n40C_1v95 (seeds 1 to 30) the margin of the
extracted cell runs from 107.24 ps (sample 30) to 131.8 ps in ``signoff run
signoff/gals12t.toml``, and meets the row's 20 ps. On the schematic the same
samples give 72.1 ps (sample 15) to 85.78 ps. The fall of T from 1001, from
tp to y1, is the tightest change at every corner, as the study expects. The
extracted cell is slower than its schematic in every stage, and most in y1
and y2, whose wires cross the cell.

If n1 and m2 were counted as state variables, the fall of T from 1001 would
be measured from tp to n1. On the extracted cell at ff_n40C_1v95 that gives
16.92 ps without mismatch, under the row's 20 ps. n1 falls on tb, only a
little after tp, but tp cannot reach n1 while y1 = 0, and its fall at m2
removes a pull-down path that y2 & y1b still holds, so no gate meets a late
branch in that case.

The planted fault ``tests/faults/slow_fork.patch`` draws both inverters of
the fork with 1 um channels. The fork then settles after the state feedback,
and on the schematic at ff_n40C_1v95 the rise of T from 0011 gives
-48.56 ps. signoff's faults check applies it as the entry slow_fork, builds
its layout and extracts it, and the row failed there with -203.75 ps to
-164.3 ps over the 30 samples.

The figure is cross-checked by ``tests/test_toggle_margin.py``. It runs the
second deck ``benches/toggle/gals12t__tff_1.check.sp``, which drives T with
pulse sources and writes the waveforms, reads every crossing by
interpolation, and holds each crossing and margin to the bench's within
0.1 ps. Both decks run with signoff's ngspice settings on the kit's ff
section and the schematic. The bench's crossings on the schematic at
ff_n40C_1v95 are given below in ps from the start of each ramp of T.

=========  ======  ======  ========  ========  ======
Change     tb      tp      n1 or m2  y1 or y2  Margin
=========  ======  ======  ========  ========  ======
Rise 0000  71.40   115.12  161.00    217.57    102.45
Fall 1001  109.20  134.72  149.26    212.62    77.90
Rise 0011  71.35   103.65  262.10    289.41    185.76
Fall 1010  108.73  132.72  227.07    265.14    132.42
=========  ======  ======  ========  ========  ======

5.5 Recovery of the clear
-------------------------

The study finds four pairs of moves in which CLR falls while the T fork or
y1b still settles. After T has moved under CLR, a late tb or tp can reach n1
as CLR releases it, and after y1 has risen under CLR, a late y1b can reach m2.
Both can glitch a state variable. The specification states that CLR falls
only after the T fork has settled (in state T CLR y1 y2 = 0110) and after the
T fork and y1b have settled (in state 1110). This is the recovery time of CLR
against T, which the Liberty view is to carry.

6. Transfer element (gals12t__transfer_1)
=========================================

6.1 Structure
-------------

The Transfer element turns an INIT transition into a RUN pulse and a DONE
pulse into a COMPLETE transition (section 2.1 and Figure 1a of the report).
It is studied as its parts, listed below. Each part is checked on the
element's schematic through a net map.

==================  ============================  ===================================================
Part                Specification                 Nets in the element
==================  ============================  ===================================================
RUN gate            transfer_1.run.hazard.toml    INIT, qd, clear to run_i, buffered to RUN
lower T flip-flop   tff_1.hazard.toml             T = run_i, state l_y1 and l_y2
delay line          transfer_1.delay.hazard.toml  l_y2 to qd
upper T flip-flop   tff_1.hazard.toml             T = DONE, state u_y1 and u_y2
COMPLETE gate       rendezvous_1.hazard.toml      A = u_y2, B = l_y1, CLR = clear, Z = COMPLETE
==================  ============================  ===================================================

CLR is buffered to clrb and clear inside the element. RUN is INIT xor qd, gated
by clear. The lower flip-flop toggles l_y2 on RUN's rise, the delay line returns
l_y2 as qd, and RUN falls when qd has followed. l_y1 follows l_y2 once RUN
has fallen, which is the re-arm. DONE toggles u_y2 in the upper flip-flop,
which remembers the DONE edge. The COMPLETE gate is a C-element of the DONE
parity u_y2 and the re-arm parity l_y1, so COMPLETE toggles once both have
moved. COMPLETE is held back until RUN has fallen and the lower flip-flop is
re-armed, even when DONE rises during RUN and ends before the re-arm, and
DONE itself is never gated, so the upper flip-flop sees DONE's whole width.

6.2 RUN gate
------------

The RUN gate is merge_1's XOR with clear added to its AOI (rnor = !(INIT | qd),
run_i = !(clear | rnor | INIT & qd)) and a two-inverter buffer to RUN, whose
first stage runb is also the lower flip-flop's tb. Its environment, coded as
(INIT, qd, clear, run_i), is multiple-input change. INIT changes only while
the element is idle (INIT = qd, RUN low), which the requester ensures by
waiting for COMPLETE. qd changes only while RUN is high. clear rises only while
the element is idle, INIT and qd may then move alone or together, and clear
falls with INIT = qd = 0. The graph has 12 states, 8 of them stable, and 23
transitions. The derived equation equals INIT xor qd (Figure 1a of the
report) where clear is low. The opposite change of INIT and qd while clear is
high can glitch rnor, which clear masks.

The study finds nine pairs of moves in which an input meets a stage that still
settles. The conditions that the specification states for them are listed
below.

=====================  =================  ====================================================
Input change           Waits for          Reason
=====================  =================  ====================================================
INIT in 0000 and 1100  runb and RUN       INIT follows COMPLETE, three stages after runb
qd in 1001 and 0101    runb and RUN       qd follows runb through a flip-flop and the delay line
clear rises            runb and RUN       CLR rises only while the element is idle
clear falls in 0010    rnor               rnor follows the last move of INIT and qd
=====================  =================  ====================================================

6.3 T flip-flops
----------------

Both flip-flops have the stages of gals12t__tff_1 without its clrb stage and
Q inverter. Their clrb is the first stage of the element's CLR buffer, so
clear = !clrb, and the study of section 5 treats CLR and clrb as one change
with independent delays, which covers either order. Each has the essential
hazard and the assumption of section 5.4. The lower flip-flop's T is run_i,
whose tb (runb) and tp (l_tp) are two stages apart as in tff_1.

6.4 Delay line
--------------

The delay line is four long-channel inverters in a chain (dl1, dl2, dl3 and
qd), whose channel length is given in doc/sizing.rst. Its environment, coded
as (l_y2, qd), is single-input change, because l_y2 changes once per RUN
pulse and RUN stays high until qd has followed. The graph has 4 states, 2 of
them stable, and 4 transitions. Each stage has one input, so every transition
is clean. The delay line sets the RUN width, which is a bounded delay by
design. The sizing study measures it on the schematic (doc/sizing.rst,
section 6). The benches of spec rows run_width and run_width_mismatch, on the
extracted cell, are not built yet.

6.5 Conditions between the parts
--------------------------------

The parts are proved under their own environments. The element holds them
to those environments under the following conditions, which benches on the
extracted cell are to measure once it is drawn.

* RUN stays high until the lower flip-flop has settled, which the delay line
  ensures with a margin of its whole delay (spec rows run_width and
  run_width_mismatch).
* DONE rises after RUN has risen and ends before the next RUN, and CLR rises
  only while the element is idle with DONE low. CLR is at least as wide as
  the delay line and the DONE path, and INIT is low when CLR falls.
* The requester changes INIT only after COMPLETE.

No state graph of the whole element is built. The two-token bench of the
sizing study (doc/sizing.rst, section 6) runs the element's schematic at every
corner, with DONE rising during RUN, and checks the order of events: RUN
after INIT, l_y2 during RUN, the re-arm after RUN falls, u_y2 after DONE and
COMPLETE after both. The re-arm bench on the extracted cell is not built yet
(review:T3 and review:T4).

7. Verdicts
===========

The verdicts below were printed by the following command, which ``make
hazards`` runs.

.. code-block:: text

   python -m gals12t.hazards --library cells cells/*/*.hazard.toml

It prints each element's equations and checks, then a closing table with one
line per element and a verdict line (``hazards: N checked, P pass, F fail,
E error: PASS``). It exits with 0 when every element passes, 1 on a hazard, a
mismatch, an unnamed essential hazard, an unstated timing condition or an
unstudied element, and 2 when a specification or schematic cannot be checked
(a syntax error, a stage that fights, floats or gives a degraded level) or a
query is undecided. It goes on after an error, so every element gets its
line.

The verdicts are listed below. Moves are the transitions of the graph,
including simultaneous moves of signals excited together. Where gives the
reachable states in which the report's equation is compared, and Early the
pairs of moves with an early input, each covered by a stated condition.

=============================  ======  =====  ========  =======  =======  ======  =====  ===========================
Element                        States  Moves  Equation  Where    Hazards  Stages  Early  Essential hazard
=============================  ======  =====  ========  =======  =======  ======  =====  ===========================
gals12t__merge_1               8       12     Eq. 3     all      pass     pass    0      none
gals12t__branch_1              8       12     Eq. 4     all      pass     pass    0      none
gals12t__rendezvous_1          16      54     Eq. 5     8 of 16  pass     pass    5      none
gals12t__tff_1                 15      23     Eq. 1     8 of 15  pass     pass    4      4 flagged, each named
gals12t__transfer_1 RUN gate   12      23     Fig. 1a   8 of 12  pass     pass    9      none
gals12t__transfer_1 delay      4       4      Fig. 1a   all      pass     pass    0      none
=============================  ======  =====  ========  =======  =======  ======  =====  ===========================

Hazards are those of the equations and Stages those of the gate-level
structure, each with its schematic. The library check found a studied
schematic for every report element in ``cells/`` (Merge, Branch, Rendezvous,
T flip-flop and Transfer).

8. Test cases
=============

The study is tested by ``tests/test_hazards.py`` on the cases in
``tests/cases/hazards/`` and on the element specifications. The cases and
their expected results are listed below. All of them give the expected
result.

===================================  ==========================================  ==========================================
Case                                 Content                                     Expected result
===================================  ==========================================  ==========================================
consensus_missing                    F = A & !C | B & C                          static-1 on C at A = B = 1, both ways
consensus_missing_reversed           same, inputs listed as C, B, A              the same two transitions
consensus_full                       F = A & !C | B & C | A & B                  pass
gate_consensus_missing               AOI without A & B, equation with it         stage hazard on F, C at A = B = 1, both ways
gate_consensus_missing_reversed      same, inputs and stages reversed            the same two transitions
gate_consensus_full                  AOI with A & B                              pass
tff_next_state                       tff_1 with n1 in y2's gate                  stage hazard on y2 at both falls of T
stage_function                       NAND where the table is OR                  function mismatch at A = 0, B = 1
merge_pos_expansion                  Z' = A & !A | A & !B | !A & B | B & !B      dynamic on all eight input changes
merge_split_term                     Z' = A & !B & !Z | A & !B & Z | !A & B      static-1 on Z at A = 1, B = 0
merge_wrong_report                   report Z' = A | B                           mismatch at A = B = 1
essential_missing                    tff_1 without its assumption                fail
essential_stale                      Merge with an assumption                    fail
schematic_differs                    Merge stages, AOI21 reads A for B           schematic mismatch
schematic_fights                     AOI21 pull-down and pull-up disagree        error, stage fights
schematic_passgate                   XOR with a transmission gate                error, not a static CMOS stage
schematic_missing                    schematic file absent                       error, schematic not found
stage_not_cmos                       F = A & B as a stage                        error, not one static CMOS stage
stage_loop                           loop p, q not cut                           error, loop not cut
stage_undriven                       no stage drives F                           error
stage_twice                          n driven twice                              error
graph_disabled                       X withdrawn by Y                            error, excitation withdrawn
graph_burst_single                   two inputs in a single-input environment    error
graph_free_output                    an output listed as free                    error
graph_oscillates                     Z excited in both values while A is high    error, no stable state after the change
garbled_equation                     Z' = (A ^ B                                 error, syntax
unknown_variable                     Z' = A ^ C                                  error, unknown variable C
inconsistent_successor               successor 111 of 100                        error, two signals change
excited_input                        B changes in 100                            error, input change while excited
cover_not_sop                        Z' = A ^ B as a cover                       error, not a sum of products
not_toml                             broken table header                         error, not valid TOML
missing file                         none                                        error, file not found
toggle_second_input                  toggle on T or U, assumption names T only   fail, the four changes of U unnamed
stage_unknown_net                    stage F = !(A & Q), no net Q                error, unknown net Q in the stage
===================================  ==========================================  ==========================================

The following faults are planted by patches in ``tests/faults/`` in a copy of
``cells/``, and the study is run there as ``make hazards`` runs it. Each
patch says in its first lines that it is a deliberate test bug. Each fault is
caught, with the element and the fault named in the message.

============================  ==========================================  ========================================
Patch                         Fault                                       Expected result
============================  ==========================================  ========================================
hazards_wrong_rail            nfet from Z to VPWR in rendezvous_1         error, stage Z fights (a supply short)
hazards_gate_table            ``[gate]`` for ``[gates]`` in rendezvous_1  error, unknown table
hazards_no_stages             rendezvous_1 without its stage list         fail, its schematic in no stage list
hazards_output_inverted       Q = !y2 in tff_1's list and schematic       fail, output stage Q
hazards_where_never           where = "0" and report Z' = A | B           fail, limit holds in no state
hazards_assumption_na         assumption = "n/a" with no hazards listed   error, the assumption lists no hazards
hazards_condition_unstated    rendezvous_1 without its CLR conditions     fail, early CLR not stated
============================  ==========================================  ========================================

A copy with branch_1's specification removed fails the library check, and an
unchanged copy passes.

The tests also check that the toggle is flagged by the ternary test after
every change of T on both levels and by the flow-table test, that the
Rendezvous takes both inputs together, a stage of 12 inputs and one of 13
(refused) in a specification and in a schematic, the ternary logic, a
ternary run cut off by its pass count, and a limit of one z3 resource unit,
which must end the study with an error and never with a pass. They check a
report limit that holds in 8, 1 and 0 states (only 0 fails), an assumption
list with one hazard left out, one with other signals and one naming a change
of CLR that is not flagged, a condition that leaves out a late stage and one
that no race needs, a stage that reaches a rail only through a device of the
other kind, and the closing table after an error.
