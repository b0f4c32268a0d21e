CI times
========

``.ci/run`` checks that the tools are on the machine, prints the open list,
runs ``make test`` and then ``make``, whose last step is the whole
``signoff run``. The steps below were timed one by one in a fresh clone with an
empty HOME, on this machine (8 cores of an Intel Xeon at 2.0 GHz), once held to
two cores with ``taskset -c 0,1`` and once on all eight. The Python packages
were already installed, so the set-up line is pip finding them.

=====================================  =========  =========
Step                                   2 cores    8 cores
=====================================  =========  =========
``make setup`` (pip)                   2.3 s      2.1 s
netlists from xschem, both cells       0.2 s      0.2 s
GDS and LEF from the generators        1.3 s      1.4 s
``signoff extract``                    1.9 s      1.9 s
``pytest`` (54 tests)                  6.5 s      7.2 s
``signoff run``, whole                 30.7 s     17.5 s
total                                  43 s       30 s
=====================================  =========  =========

Inside the sign-off run on two cores, DRC took 25 s, abutment 22 s and the
static logic check 27 s, mostly at the same time; LVS, extraction and the two
LVS faults took a few seconds each. The two function simulations in the tests
take about 1.7 s each.

The plan gives CI 60 minutes on two cores. This issue's share is under a
minute, with no Liberty, energy benches or routed block yet.
