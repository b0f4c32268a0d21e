CI times
========

``.ci/run`` checks that the tools are on the machine, prints the open list,
runs ``make test`` and then ``make``. ``make`` characterises the cells, writes
the Verilog models and routes the block before its last step, the whole
``signoff run``. The tests run on every core with pytest-xdist, one test file
to a worker, and each ngspice run keeps one thread.

The figures below come from one run of ``.ci/run`` in a fresh clone of main
as it stood before the MUX2's last change (CX poly under its outer data pads,
which leaves its LEF as it was), with an empty HOME and a copy of the shared
folder beside it, held to two cores of this machine (an 8-core Intel Xeon at
2.0 GHz) with ``taskset -c 0,1``. The other six cores carried other work during the run, so
the times may be a little long. The Python packages were already installed, so
their lines are pip finding them, but the klayout-pex environment was built
afresh.

==============================================  ==========
Step                                            2 cores
==============================================  ==========
``make test`` (set-up, klayout-pex, views,      204 s
extraction and pytest)
of which ``pytest`` (436 tests, 15 listed       148 s
misses)
characterisation, both corners, four cells      254 s
routed block (OpenROAD and the GDS)             542 s
``signoff run``, whole                          1070 s
``.ci/run``, total                              2076 s
==============================================  ==========

Inside the sign-off run the spec check took 944 s: the energy benches at tt
and ss with the half-step reruns at tt, the ten mismatch samples of the AND
and of the XOR at 12.5 MHz, and the rail-balance deck and the symmetry check
of each cell. The arcs check took 296 s and the faults 127 s, side by side
with the spec check.

Against the plan's lines, the whole run takes 35 of the 60 minutes. The
tests on both cores took 148 s against 216 s one after another before. The
block's detailed router is now the largest single step after the spec
check; on eight threads with nothing else on the machine it took 3 min 41 s
(Routed block). The mismatch samples, new in this change, add twenty runs of
the AND and XOR at 12.5 MHz to the spec check. The plan's 45-minute gate leaves
about 10 minutes for the parts still to come (the study, the enable driver,
the MUX2 select variant and the tap and end cells), against the 11 minutes
that the plan gives them, so runs must be shared before they land.

A later run on all eight cores, on the main of this change with that last
MUX2 change, took 14 min 3 s in all: ``make test`` 177 s, of which pytest
123 s, and ``make`` 665 s, of which the block about 4 minutes.
