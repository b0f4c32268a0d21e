Balance checks
==============

The rail-balance deck and the branch-symmetry check run on every drawn cell
inside ``signoff run``, as the ``rails_*`` and ``symmetry_*`` benches. The
energy-balance bench, the third check, is described with its figures on the
study page (``doc/results.rst``).

Rail-balance deck
-----------------

``python3 -m obrail.rails CELL`` runs the deck on one cell and prints the three
figures of its rails rows. It has two halves.

The geometry half runs the kit's KLayout LVS (``run_lvs.py``) on the cell's
GDS against its xschem netlist. An LVS that does not match stops the deck. The
deck (``decks/rail_geometry.py``) then extracts the nets again on the kit's
layers with ``klayout.db`` and names each one through the LVS cross-reference,
so every net carries its schematic name. For every pair declared by naming (X
and X_N) it compares, layer by layer, the area and perimeter of the net's
source and drain Activ, GatPoly, Metal1 and the metals above, and the count of
each cut layer (Cont, Via1, Via2).

The capacitance half (``obrail/capacitance.py``) reads the netlist with
parasitics of the run (``$SIGNOFF_NETLIST`` under ``signoff``, so that a fault
copy is measured as built), takes the wiring from Magic's capacitors and adds
the junction capacitance of every device terminal from its ad, as, pd and ps
and the kit's zero-bias junction values. For each legal input vector the
rising set is the rising output rail with every node joined to it in hold, and
the falling set is the rest of the dual-rail nodes. For each set the deck sums
its total capacitance and its coupling to every line that moves while the
rising set is high: VPC together with P, EVAL, CX, DISCHG and the active rail
of each input (the true rail for an input at 1). Each of these sums must be the
same in every vector. Net names match without regard to case, and a schematic
net missing from the netlist stops the deck.

===================================  =================================================
Figure                               Limit
===================================  =================================================
area on a layer                      2% of the larger, or 0.005 um2 if that is larger
perimeter on a layer                 2% of the larger, or 0.2 um if that is larger
cut count on a layer                 equal
spread of a sum over the vectors     1% of the largest total of its set
===================================  =================================================

The bench prints ``layers_over_limit`` (pairs and layers whose area or
perimeter misses, each counted once), ``cuts_unequal`` (pairs and cut layers
whose counts differ) and ``cap_mismatch_pct`` (the largest spread, as a share
of its set's largest total). A report for each cell lists every pair, layer,
vector and line and marks each miss. It is written to ``build/rails/``, or
under ``signoff`` to the run's own folder, since ``signoff`` runs a bench at
every corner at once.

The junction values come from the model cards of ``sg13g2_moslv_parm.lib``
(cjorbot, cjorsti and cjorgat, with the ``mos_tt`` multipliers), and pd and ps
include the gate edge, as the kit's PSP source takes them. NMOS junctions load
VSS and PMOS junctions the n-well, which is VPC in our cells.

Results
~~~~~~~

These figures come from the ``rails_*`` benches of the final ``signoff run``
of this change.

=================  ==========  =========  ==========================================================
Cell               cap (%)     layers     where the largest spread is
=================  ==========  =========  ==========================================================
``cssal_buf_1``    0.36        0          rising total, 3272.6 aF (A=0) against 3260.8 aF (A=1)
``cssal_and2_1``   0.82        0          falling total, 6.47 fF (AB=00) against 6.42 fF (AB=11)
``cssal_xor2_1``   0.80        0          rising total, 5.59 fF (AB=11) against 5.55 fF (AB=10)
``cssal_mux2_1``   0.75        0          rising set to the active A or B rail, 31.2 aF against 0
=================  ==========  =========  ==========================================================

Every cell has equal cut counts on every named pair. The AND's first layout
measured 14.55%, with the rising set coupled 0.63 fF to EVAL at AB=11 and
0.04 fF in the other vectors, because its EVAL riser ran beside Y only, and
the XOR's first layout 9.72%, from N1 and N1_N crossing the cell on two Metal2
levels. The output stage's crossing used to give every cell a rising-set
spread of about 42 aF to DISCHG, 1.27% of the buffer's small totals; the spurs
of the mended stage bring it to 5.7 aF (Cells, Output stage). The MUX2's S and
S_N, drawn differently at first (1.40%, with S on one contact and S_N on two),
are now mirror images with equal metal and contacts. The junction part of
every set is the same in every vector in all four cells, so the spreads come
from the wiring.

Three faults check the geometry half. A Metal1 jog of 0.16 by 0.21 um on the
buffer's Y_N, the rail whose wiring the clean report shows larger, lands just
past the area limit and fails ``rails_buf_layers``, and one extra contact on
the buffer's NY fails ``rails_buf_cuts``. A Metal1 jog of 0.08 by 0.16 um on
the MUX2's S stub, the kind of change that the open S/S_N rows once hid,
fails ``rails_mux2_layers``. All three pass LVS.

Second extractor
~~~~~~~~~~~~~~~~

klayout-pex, with its 2.5D engine, extracts the buffer and the AND again as a
second opinion. It needs Python 3.12, so ``make setup`` installs it in an
environment of its own (``build/kpex-venv``, about a minute). Its substrate is
mapped to VSS and its n-well to VPC, as Magic does, and
``tests/test_extractors.py`` requires the two extractors to agree on the sense
of every difference between the nets of a named pair wherever both exceed half
the limit. On the AND's third layout they disagree on two small differences,
both to VSS: A against A_N (Magic -11.3 aF, klayout-pex +3.7 aF) and NY
against NY_N (+5.1 aF against -2.5 aF), each near half the limit. The test
keeps both as listed misses. klayout-pex gives 0.56 to 0.65 times
Magic's value on most large couplings, and about the same on couplings to VPC.
The AND's EVAL riser shows in both.

==============================  ===============  ===============
Coupling (aF)                   Magic            klayout-pex
==============================  ===============  ===============
AND, EVAL to Y / Y_N            586.4 / 40.2     332.4 / 40.2
AND, DISCHG to Y / Y_N          625.1 / 666.9    358.3 / 383.6
AND, VPC to A / A_N             4.5 / 122.7      4.9 / 122.5
==============================  ===============  ===============

These figures come from one run of the test on the AND's first layout, before it was redrawn; the test runs on the cells as committed in every CI run.

Known limits, each kept as a test case:

- The kit's KLayout LVS matches ports by name, so a netlist with A and A_N
  exchanged only in its ``.subckt`` line passes it and the deck measures the
  cell. ``signoff`` refuses that netlist in the port-order item of its lvs
  check, which holds the ``.subckt`` line against the pin order of the LEF
  (fault ``swapped_inputs``). The rail-balance deck and the symmetry check
  now hold the port list of both netlists to the cell's ports, in order, so
  they refuse it too, and name a missing or extra port.
- The review's harmless coupling of NY to X (18.68 aF in the AND) is not
  harmless under the set rule, because NY rises with Y at AB=11 and X then
  loads the rising set in that vector only. The deck flags it.
- One drain widened by 0.01 um2 adds about 10 aF, which the deck sees on a
  small network but which is 0.15% to 0.3% of the 3.3 fF to 6.7 fF totals of
  the drawn cells, under the 1% limit. The geometry half catches it as an
  Activ area miss only on a named pair.
- The deck sums what the rising and falling sets couple to each line. It does
  not compare what the two halves of an input pair couple to VPC, yet that
  coupling draws power-clock energy on every vector where the input is high:
  1.44 aJ per aF on the extracted AND at 1.25 MHz, found by adding 0.1 fF to a
  copy of the netlist and rerunning the bench. An AND case with 40 aF from A
  to VPC and none from A_N passes the deck and would move the NED by about 1%
  (listed miss in the capacitance tests). The same measurement gives 1.58 aJ
  per aF between the rising output rail and a high input, EVAL or CX, against
  0.23 aJ per aF to VSS, so a spread that the deck weighs equally can cost
  seven times more energy in one place than in another.

Internal pairs
~~~~~~~~~~~~~~

Besides the pairs found by name, the deck must compare the internal node pairs
that the branch-symmetry check matches, with the same limits. A deck that
compares only named pairs passes a cell in which one evaluation branch has one
more contact than its twin: the extra capacitance can stay under the 1% limit,
and the netlist that the symmetry check reads holds no contact counts. The XOR
and the MUX2 name their twin branch nodes (N1 and N1_N, N2 and N2_N), so the
deck compares them. The matches that the symmetry check finds but that are not
one to one are left to the vector-by-vector comparison (below).

Branch-symmetry check
---------------------

``python3 -m obrail.symmetry CELL`` reads the netlist that the kit's KLayout
LVS extracts from the layout, with every net renamed to its schematic name
through the LVS cross-reference, so a device drawn wider than its schematic
twin is seen with its drawn W and L. The netlist with parasitics of the run
(``$SIGNOFF_NETLIST``) must hold the same devices, size for size, or the check
stops.

For each legal input vector the check builds the evaluation graph in
networkx: the conducting path from the falling rail to X, and every device
terminal on a node joined to the rising rail. An off device enters as separate
terminals, each labelled with its type, W and L, and only those on rising
nodes are kept. Counting devices instead would reject the equal-depth AND
that the plan itself chose: on the extracted ``cssal_and2_1``, with AB = 11
the rising nodes are NY and N3 and five network devices touch them, and with
AB = 01 the rising nodes are NY_N and N3 and only four devices touch them,
because the dummy then has both ends on rising nodes. Both cases have six
terminals, and a test holds this count. All graphs of a cell must be
isomorphic with the roles of the rails and X, the on and off states, type, W
and L matched, and each input rail must drive the same gates as its
complement. The output stage must map onto itself with Y and Y_N exchanged.

The node matches that the isomorphisms find are written to the report. A pair
of nets that every isomorphism maps one to one must be named X and X_N in the
schematic, or it counts as unmatched. Matches that are not one to one are
listed as classes for the vector-by-vector comparison of the deck. The bench
prints ``unmatched``, the number of vectors, rails and pairs that miss, and
the report in ``build/symmetry/`` names the vector, the device or terminal
and its W and L.

================  =========  ====================  ==========================
Cell              unmatched  pairs, one to one     classes
================  =========  ====================  ==========================
``cssal_buf_1``   0          NY / NY_N             none
``cssal_and2_1``  0          NY / NY_N             N1 N3 N4
``cssal_xor2_1``  0          N1 / N1_N, NY / NY_N  none
``cssal_mux2_1``  0          NY / NY_N             N1 N1_N N2 N2_N
================  =========  ====================  ==========================

These come from the ``symmetry_*`` benches of ``signoff run`` on the cells as
committed. The AND's class is the one that the review of the checks found
(N1 matched with N3 and with N4). The fault ``dummy_widened`` draws the AND's
dummy MN14 0.65 um wide in the schematic and the layout alike. It passes DRC
and LVS, and the check finds two vectors whose rising sides no longer match,
so ``symmetry_and2`` fails.
