=======================
gals12t hazard study
=======================

No element of the library is drawn before its next-state equations are proved.
Each element's state graph is written from the report *Design of Control
Modules for Use in a Globally Asynchronous, Locally Synchronous Design
Methodology* (section 2), its equations are derived from the graph by
``gals12t/hazards``, compared with the report's with z3, and checked with z3
for combinational hazards under the element's environment. The Merge element
is the first. Branch, Rendezvous, the T flip-flop and the Transfer element
follow before they are drawn, together with the essential hazards of the
toggle and the check on the gate-level structure of each schematic.

1. Merge element (gals12t__merge_1)
===================================

1.1 Behaviour and environment
-----------------------------

Merge joins two 2-phase request lines into one. A transition on A or B causes
one transition on Z, as section 2.3 of the report *Design of Control Modules
for Use in a Globally Asynchronous, Locally Synchronous Design Methodology*
describes. The element has no feedback path and is hazard-free only when one
input changes at a time.

The environment is single-input change. An input may change only in a stable
state, and the environment then waits for Z before it changes an input again.
The report's Petri net (Figure 5a) is not part of the text of the report that
the project holds, so the state graph is written from the description in
section 2.3. It is kept in
``cells/gals12t__merge_1/gals12t__merge_1.hazard.toml``.

The reachable states are listed below, coded as (A, B, Z) from the initial
state 000.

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

All eight codes are reachable, so the next-state table of Z has no
don't-care entries.

1.2 Equations
-------------

The next-state equation of each output is derived from the state graph by a
Quine-McCluskey reduction. The cover is the smallest set of prime implicants,
then the one with the fewest literals, that holds every on-set point and every
static-1 transition of the environment inside one product. Unreachable codes
are don't-cares. The derived and the report's equations are compared below.

==========  ========================  ================================
Equation    Text                      Source
==========  ========================  ================================
Derived     Z' = !A & B | A & !B      state graph
Report      Z' = A ^ B                Eq. 3 (c' = a xor b)
==========  ========================  ================================

z3 shows that the derived equation equals the report's equation on all eight
reachable states.

1.3 Hazard conditions
---------------------

Every edge of the reachable graph is a transition of the combinational logic.
The input edges leave stable states. The output edges that follow them change
Z, which is a logic input of a next-state equation in general, although the
derived equation of Merge does not use it. For a transition from a to b over
the cube C:

* A static-1 transition is hazard-free when one product holds 1 over all of C.
* A static-0 transition is hazard-free when no product can become 1 in C.
* A dynamic transition with 1-end e is hazard-free when each product that can
  become 1 in C also holds e, and each point of C where the cover is 1 shares
  one product with e (Nowick and Dill).

A product that holds both polarities of a changing variable counts as able to
become 1, as in a ternary simulation. Each condition is a z3 query for a
counterexample. A satisfiable query gives a hazard and its transition, and the
query is repeated with that transition excluded until it is unsatisfiable. Each
query is limited to 1,000,000 z3 resource units (rlimit). The largest query of
the Merge study and of the test cases uses fewer than 4,000. A query that
returns unknown or hits the limit fails the study.

1.4 Results
-----------

The study was run with the following command. It exits with 0 on a pass, 1 on
a hazard or a mismatch, and 2 on a file that cannot be checked or an undecided
query.

.. code-block:: text

   python -m gals12t.hazards cells/gals12t__merge_1/gals12t__merge_1.hazard.toml

The checks on the derived cover of Z are listed below.

================  ===========  =======
Check             Cases        Result
================  ===========  =======
report equation   8 states     pass
state graph       8 states     pass
static-1          2            pass
static-0          2            pass
dynamic           8            pass
================  ===========  =======

The two static-1 transitions are Z changes at A = 1, B = 0 and at A = 0,
B = 1. The two static-0 transitions are Z changes at A = B = 0 and at
A = B = 1. The eight dynamic transitions are the input changes. Merge is free
of static and dynamic combinational hazards under single-input change.

1.5 Test cases
--------------

The checker itself is tested by ``tests/test_hazards.py`` on the cases in
``tests/cases/hazards/``. The cases and their expected results are listed
below. All of them give the expected result.

==========================  ======================================  =====================================
Case                        Cover                                   Expected result
==========================  ======================================  =====================================
consensus_missing           F = A & !C | B & C                      static-1 on C at A = B = 1, both ways
consensus_missing_reversed  same, inputs listed as C, B, A          the same two transitions
consensus_full              F = A & !C | B & C | A & B              pass
merge_pos_expansion         Z' = A & !A | A & !B | !A & B | B & !B  dynamic on all eight input changes
merge_split_term            Z' = A & !B & !Z | A & !B & Z | !A & B  static-1 on Z at A = 1, B = 0
merge_wrong_report          report Z' = A | B                       mismatch at A = B = 1
garbled_equation            Z' = (A ^ B                             error, syntax
unknown_variable            Z' = A ^ C                              error, unknown variable C
inconsistent_successor      successor 111 of 100                    error, two signals change
excited_input               B changes in 100                        error, input change while excited
cover_not_sop               Z' = A ^ B as a cover                   error, not a sum of products
not_toml                    broken table header                     error, not valid TOML
missing file                none                                    error, file not found
==========================  ======================================  =====================================

A limit of one resource unit is also tested. It must end the study with an
error, never with a pass.

Covers given with ``--cover`` or the ``cover`` key must be two-level sums of
products. The gate-level structure of the schematic is not part of this study.
