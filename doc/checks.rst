Balance checks
==============

The rail-balance deck, the branch-symmetry check and the energy-balance bench
are not built yet. Their figures stand on ``signoff/pending``. This page holds
the rules they must follow where reviews of the plan found a gap, so that they
are built that way.

Rail-balance deck
-----------------

Besides the pairs found by name (X and X_N), the deck must compare the internal
node pairs that the branch-symmetry check matches, such as N1 and N2 in the XOR,
with the same limits on cuts, area, perimeter and capacitance. A deck that
compares only named pairs passes a cell in which one evaluation branch has one
more contact than its twin: the extra capacitance can stay under the 1% limit,
and the netlist that the symmetry check reads holds no contact counts.

Branch-symmetry check
---------------------

The evaluation graph must count device terminals on the rising side, not
devices. An off device joins the graph as separate terminals, each labelled
with its type, W and L, and only the terminals on nodes joined to the rising
rail are kept. Counting devices rejects the equal-depth AND that the plan
itself chose. On the extracted ``cssal_and2_1``, with AB = 11 the rising nodes
are NY and N3 and five network devices touch them; with AB = 01 the rising
nodes are NY_N and N3 and only four devices touch them, because the dummy then
has both ends on rising nodes. Both cases have six terminals on rising nodes.
The same rule serves the MUX2 search.
