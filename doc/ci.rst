CI times
========

``.ci/run`` checks that the tools are on the machine, prints the open list,
runs ``make test`` and then ``make``. ``make`` characterises the cells and
writes the Verilog models before its last step, the whole ``signoff run``.
The figures below come from two runs of ``.ci/run`` on the four central cells,
each in a fresh clone with an empty HOME and a copy of the shared folder
beside it, on this machine (8 cores of an Intel Xeon at 2.0 GHz). One run was
held to two cores with ``taskset -c 0,1`` and the other to the remaining six,
and both ran at the same time. The Python packages were already installed, so
the set-up line is pip finding them.

=====================================  =========  =========
Step                                   2 cores    6 cores
=====================================  =========  =========
``make test`` (set-up, views,          109 s      102 s
extraction and pytest)
of which ``pytest`` (123 tests)        100 s      95 s
``make``: characterisation, both       256 s      87 s
corners of the four cells
``make``: ``signoff run``, whole       about 60 s about 20 s
``make``, total                        320 s      109 s
``.ci/run``, total                     430 s      211 s
=====================================  =========  =========

The tests run one after another, so they gain little from more cores. Most of
their time is the adiabatic function test, which walks every input transition
of each extracted cell (4 for the buffer, 16 for the AND and XOR, 64 for the
MUX2) at a step of T/2000, and the balanced-network search, which takes about
4 s for the MUX2.

Characterisation is 32 ngspice sessions of one thread each, one for each arc
and corner, with the longest first. It fits the plan's 5 minutes on two cores
with little to spare, so a larger library will need a coarser grid or fewer
corners per CI run. On its own, with nothing else on the machine, it took
276 s on two cores and 84 s on eight.

Inside the sign-off run on two cores, the arcs check took 57 s, the static
logic check 47 s, abutment 45 s and DRC 29 s, mostly at the same time. LVS,
extraction, Liberty reading and the two LVS faults took a few seconds each.

The plan gives CI 60 minutes on two cores. The four central cells with their
Liberty files take about seven minutes, with no energy benches or routed
block yet.
