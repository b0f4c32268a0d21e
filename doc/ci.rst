CI times
========

``.ci/run`` checks that the tools are on the machine, prints the open list,
runs ``make test`` and then ``make``. ``make`` characterises the cells, writes
the Verilog models and routes the block before its last step, the whole
``signoff run``. The figures below come from two runs of ``.ci/run``, each in
a fresh clone with an empty HOME and a copy of the shared folder beside it, on
this machine (8 cores of an Intel Xeon at 2.0 GHz). One run was held to two
cores with ``taskset -c 0,1`` and the other to the remaining six, and both ran
at the same time. The Python packages were already installed, so their lines
are pip finding them, but the klayout-pex environment was built afresh in
each run.

==============================================  ==========  ==========
Step                                            2 cores     6 cores
==============================================  ==========  ==========
``make test`` (set-up, klayout-pex, views,      280 s       270 s
extraction and pytest)
of which ``pytest`` (380 tests, 12 listed       216 s       216 s
misses)
characterisation, both corners, four cells      275 s       99 s
routed block (OpenROAD and the GDS)             98 s        91 s
``signoff run``, whole                          677 s       283 s
``.ci/run``, total                              1332 s      745 s
==============================================  ==========  ==========

The tests run one after another, so they gain nothing from more cores. Most of
their time goes to the function test, which walks every input transition of
each extracted cell, to the energy bench's own tests and driven run, and to
the runs of the kit's LVS and klayout-pex.

Inside the sign-off run on two cores the spec check took 591 s, most of it the
energy benches (three rates at each corner and the half-step reruns at tt),
with the rail-balance deck and the symmetry check about 10 s a cell. The arcs
check took 186 s, the faults 84 s, logic 78 s and DRC 40 s. On its own, with
nothing else on the machine, the characterisation took 276 s on two cores and
84 s on eight.

The detailed router's time varies with the cells' pin access (see Routed
block). The table above is from the layouts before the third AND and second
XOR. With them a whole ``.ci/run`` on all eight cores took 20 min 50 s, of
which ``make test`` took 294 s and ``make`` 956 s, the block about six minutes
and the ``signoff run`` about ten (one run, in a fresh clone with an empty
HOME).

The plan gives CI 60 minutes on two cores. A whole run took about 22 on two
cores before the third AND; it has not been measured on two cores since.
