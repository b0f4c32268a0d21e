Routed block
============

The block shows that the cells route in a real block. It holds every row cell
of the library in as many rows as there are cells, and each row holds every
cell once, turned by one place from the row below, so the rows are equally
wide and every cell meets every other on both sides. The cells form one chain:
each takes its first input pair from the cell before it and its other input
pairs from the block's inputs I1 and I2, and the last cell drives Y and Y_N.

``block/generate.py`` writes the netlist from the cell list of
``signoff/obrail.toml`` and the pins of each cell's schematic netlist, so a
cell added to the library is in the block at the next ``make block``. The
committed ``block/obrail_block.v`` is compared with the rebuilt one by
``signoff``, and ``make blocknet`` refreshes it.

Flow
----

``block/flow.tcl`` runs in OpenROAD. It reads the kit's technology LEF and our
LEF, makes rows of ``obrail_site`` (OpenROAD alternates their orientation, so
every cell is also used flipped), and places the cells with our own script
(``block/block.tcl``): rows bottom up, cells left to right with no gaps, so
that the phase lines and the VSS rails of a row join by abutment. The signal
nets are routed on Metal2 to Metal5 by OpenROAD's global and detailed routers.
``block/stream.py`` then writes the GDS in KLayout from the DEF, with the
kit's layer map and our cells' own GDS in place of their abstracts.

Phase lines and supplies
------------------------

VPC is a power net, which the signal router does not route, and the other
phase lines are marked special for the same reason. The flow joins them
itself. Each row's VPC, DISCHG, EVAL and CX lines are carried out of the row
on Metal2 into the left margin, and each VSS rail on Metal1, and one Metal4
strap for each net joins the rows through a via stack. Each strap ends in the
block's pin for its net at the top.

This first block has one set of phase lines for every row, so all its cells
are in the same phase and the block is a layout test, not a pipeline. A
four-phase block, with one row for each phase and each row's lines brought to
its own straps through tap cells, follows once ``cssal_pctap_1`` and
``cssal_endcap_1`` are drawn.

Checks run
----------

``signoff run`` checks that the block uses every row cell as it is now drawn,
and runs the kit's KLayout DRC and LVS on its GDS (its ``routed`` check). It
does not check the block's timing, antennas or density. The detailed router
ends with no violation, and the routed check passes.

The detailed router needs most of the flow's time, and it runs on as many
threads as ``make`` has jobs (``THREADS``, the number of cores by default).
Pin access decides how long it takes. Each input pin is reached through a
Via1, a short Metal2 piece and a Via2 onto the lowest Metal3 track above the
pin, and the cell's own Metal2 must keep 0.21 um from that piece. In the third
AND and the second XOR, Metal2 runs 0.05 um lower than that made the router
iterate on a few stubborn Metal2 spacing errors at the B pins for more than
half an hour on one thread. With the runs raised, the flow ended with no violation
on eight threads in four minutes with nothing else on the machine, and in six
within a whole ``.ci/run``. A MUX2 whose S_N Metal2 run lay over the B and B_N pins
left the router no access point at all (DRT-0073), so that version was not
kept (Cells, Balance).

The redrawn MUX2 showed a subtler case. In the block's lower rows the pin row
lies between the CX line and the X run on Metal2, and only one Metal3 track
there leaves room for a Via2. With one pad for each of S and S_N, each
0.48 um from the next pad, a run with verbose output per iteration held five
violations from the seventh iteration on, four of them Metal2 spacing between
the select pins' access and the X run or the CX line, and had not converged
after 29 minutes on two threads. With S's Metal1 run between the A_N and B
pads also marked as a pin, the MUX2 left no violation after the fourth
iteration. One Metal2 spacing violation in an AND of the lowest row then took
the rest of the run, and the flow ended with no violation after eleven
iterations. In the final ``make`` of this change the flow took 3 min 41 s on
eight threads with nothing else on the machine; the two-core time is in CI
times.
