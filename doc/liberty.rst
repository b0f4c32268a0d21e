Liberty and Verilog timing
==========================

The Liberty files describe the cells in static mode (``doc/phases.rst``). They
are written by our own characteriser, ``python3 -m obrail.characterise``, from
ngspice runs on the netlists that ``signoff extract`` writes, at the two
corners of the specification, tt (1.2 V, 25 C) and ss (1.08 V, 125 C).
``make characterise`` writes ``build/lib/obrail_tt.lib`` and
``build/lib/obrail_ss.lib``, and ``make lib`` copies them over the committed
files in ``lib/``.

Functions and arcs
------------------

A dual-rail cell has two outputs, and each is written as a function of one
rail of every input pair, so that every input rail has arcs and each arc has
one sense.

=================  =========================  ===============================
Cell               Y                          Y_N
=================  =========================  ===============================
``cssal_buf_1``    A                          A_N
``cssal_and2_1``   A & B                      A_N | B_N
``cssal_xor2_1``   A ^ B                      !(A_N ^ B_N)
``cssal_mux2_1``   (S & B) | (!S & A)         (S_N & A_N) | (!S_N & B_N)
=================  =========================  ===============================

For legal inputs each pair of functions gives Y_N = !Y, and a test holds
every function against the cell's truth table. An arc is an output and one
rail of its function. Its input always switches with the complement rail
moving the other way, because the inputs of a dual-rail cell switch as pairs
(``legal`` in ``signoff/obrail.toml``). The side states of an arc are the
states of the other input pairs in which the edge moves the output. The XOR and
the select arcs of the MUX2 are non-unate, the rest positive-unate.

Driven by another of our cells, the falling rail of a pair leads the rising
one, and an output falls only when the complement rail of its input rises.
Along a chain the tables' falling arrivals, and the Verilog fall delays, are
therefore early. The rising arrival, the later rail of each pair, is timed
right.

Method
------

Each arc is one ngspice session at each corner. The session holds the cell in
static mode, loads both output rails with the same capacitance, and walks
every side state, both input edges and every grid point with ``alter``. Each
transient starts from the operating point of the state before the edge, so a
floating internal node starts where a settled cell leaves it. The input is a
straight ramp whose 20% to 80% time is the table's slew.

======================  ==================================================
Index                   Values
======================  ==================================================
input slew (ns)         0.01, 0.03, 0.08, 0.2, 0.5, 1, 2
load on each rail (pF)  0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032
======================  ==================================================

A CSSAL input rail is about 1 fF, so the load axis reaches a fan-out of about
thirty, and the slew axis covers the cells' own output slews at both corners.
The load axis describes static mode. The adiabatic figures are for 2 fF on
each output rail, and in adiabatic mode at ss and 125 MHz, loads toward the
upper end of the axis leave the high rail below 90% of VDD in hold.

Delays are measured at 50% and slews from 20% to 80%. Where an arc has more
than one side state, the slowest one sets both the delay and the slew of the
table. The time step is at most 25 ps, or 2 ps per fF of load where that is
longer, and each run lasts 1.5 ns plus 0.2 ns per fF of load after the ramp.
A run whose output is not within 5% of its rail at the end fails the
characterisation.

The internal energy of an edge is the energy that the supplies (VPC and the
phase lines) give during the run, less the static power at its end over the
run's length, and less C V^2 for the load of the rail that rises. One rail
rises in every edge, so this holds for both output edges. Both outputs carry
the whole energy of the edge, so the rise plus fall energy of each output is
that of a full cycle of its input. Pin capacitance is the charge that an input
rail draws over its swing at 0.08 ns and 2 fF, averaged over its arcs' side
states. The phase-line pins are measured the same way, swinging once each way
while the other lines keep their bias. Leakage is the power from all sources
at the operating point of each legal input state, and the cell's figure is
their mean.

The Verilog models are written by ``python3 -m obrail.verilog`` from the tt
Liberty file. Each ``specify`` delay is the table's value at 0.08 ns input
slew and 2 fF.

Checks run
----------

``signoff run`` reads both files with OpenSTA and Yosys, and re-simulates
delays, slews, pin capacitance, leakage and energy of every cell at both
corners. A test holds the rise delay and slew of the buffer's A to Y arc at
0.03 ns and 8 fF against a deck written by hand (``tests/cases/buf_rise_hand.cir``),
and finds them within 2%.
