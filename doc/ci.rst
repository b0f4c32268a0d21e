CI times
========

``.ci/run`` checks that the tools are on the machine, prints the open list,
runs ``make test`` and then ``make``, whose last step is the whole
``signoff run``. The figures below come from two runs of ``.ci/run`` on the
four central cells, each in a fresh clone with an empty HOME and a copy of the
shared folder beside it, on this machine (8 cores of an Intel Xeon at
2.0 GHz). One run was held to two cores with ``taskset -c 0,1`` and the other
to the remaining six, and both ran at the same time. The Python packages were
already installed, so the set-up line is pip finding them.

=====================================  =========  =========
Step                                   2 cores    6 cores
=====================================  =========  =========
``make test`` (set-up, views,          125 s      120 s
extraction and pytest)
of which ``pytest`` (87 tests)         115 s      111 s
``make`` (views and ``signoff run``)   61 s       29 s
``.ci/run``, total                     186 s      149 s
=====================================  =========  =========

The tests run one after another, so they gain nothing from more cores. Most of
their time is the adiabatic function test, which walks every input transition
of each extracted cell (4 for the buffer, 16 for the AND and XOR, 64 for the
MUX2) at a step of T/2000, and the balanced-network search, which takes about
4 s for the MUX2.

Inside the sign-off run on two cores, DRC took 28 s, abutment 48 s and the
static logic check 55 s, mostly at the same time. LVS, extraction and the two
LVS faults took a few seconds each.

The plan gives CI 60 minutes on two cores. The four central cells take about
three minutes, with no Liberty, energy benches or routed block yet.
