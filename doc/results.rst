Energy study
============

The study asks how much the power-clock energy of a cell depends on its data.
For every input transition we take the energy drawn from the power clock in
one cycle, and ``obrail/merit.py`` reduces the set to two figures: NED, which
is (Emax - Emin)/Emax, and NSD, which is sigma/mean with the population sigma.
A cell whose energy does not depend on the data has both near zero.

The energy-balance bench (``python3 -m obrail.energy CELL``) drives an
extracted cell through every transition of its inputs in one run, walking a
de Bruijn sequence, at 1.25, 12.5 and 125 MHz, with 2 fF on each output rail
and a step of at most T/2000. The energy of a transition is the integral of
V(VPC) times its current over the cycle of the new input, so energy given back
in recovery counts against it. The bench reports the energy of the control
lines (EVAL, CX, DISCHG) and of the input rails apart, and the NED of all lines
together. The kit's cells and two older dual-rail circuits are measured beside
ours under Reference circuits below.

Under ``signoff`` the bench takes its models, seed and temperature from
``$SIGNOFF_HEADER``, so a mismatch sample is simulated with the statistical
models that ``signoff`` chose. Outside it the bench loads the kit's
``cornerMOSlv.lib`` section of the corner itself.

Long walks
~~~~~~~~~~

ngspice keeps simulation time in a double. Once one unit in the last place of
the time value grows past about five of ngspice's minimum steps, which are
1e-11 of the maximum step, the run stops with "Timestep too small" at whatever
corner of a waveform comes next, and the abort follows absolute time, not the
circuit. The unit in the last place doubles at each power of two of the time,
so the first abort can come 2.25e5 maximum steps into a run and no earlier.
The MUX2's 65-cycle walk at half the step (T/4000) at 125 MHz is 2.6e5 steps
long, and it stopped at 506 ns, just past 2^-21 s (476.8 ns).

The bench therefore cuts a walk into transients of at most 1.8e5 maximum steps
(``energy.MAX_STEPS``), of near-equal length. Each piece starts with a setup
cycle of the vector before its first transition, so the pieces share one
vector and every transition is still made once from its true previous vector.
Only the MUX2's half-step rerun is long enough to be cut, into two pieces of
33 cycles. ``tests/test_energy.py`` runs the extracted buffer's walk at
125 MHz whole and cut into two pieces, and holds every energy to 0.1%. In one
run of that comparison the largest difference was 0.007% (on the control
lines), and the NED moved from 0.4465% to 0.4462%. The abort check of every
run stays in place.

Our cells
---------

These figures come from the ``energy_*`` benches of the final ``signoff run``
of this change, on the cells as committed, at tt (1.2 V, 25 C) and ss (1.08 V,
125 C). The schematic AND is the same bench on ``netlist/cssal_and2_1.spice``,
run once at tt on an earlier change (the schematic has not changed since).

==========================  ======  =========================  =====================  =========================
Cell                        Corner  NED 1.25 / 12.5 / 125 (%)  NSD (%)                NED all lines (%)
==========================  ======  =========================  =====================  =========================
``cssal_buf_1``             tt      0.094 / 0.016 / 0.30       0.047 / 0.008 / 0.11   2.02 / 1.71 / 1.40
``cssal_buf_1``             ss      0.080 / 0.016 / 1.85
``cssal_and2_1``            tt      0.77 / 0.68 / 8.77         0.34 / 0.29 / 2.70     2.47 / 2.01 / 10.21
``cssal_and2_1``            ss      0.89 / 0.68 / 15.35
``cssal_xor2_1``            tt      0.48 / 0.45 / 7.84         0.20 / 0.21 / 3.18     2.67 / 2.01 / 10.81
``cssal_xor2_1``            ss      0.47 / 0.46 / 14.25
``cssal_mux2_1``            tt      0.96 / 0.78 / 3.16         0.31 / 0.25 / 1.02     6.08 / 4.88 / 4.34
``cssal_mux2_1``            ss      1.00 / 0.69 / 7.24
schematic ``cssal_and2_1``  tt      0.047 / 0.067 / 6.67       0.021 / 0.028 / 1.89   3.59 / 3.26 / 6.98
==========================  ======  =========================  =====================  =========================

The buffer, AND and XOR meet every NED row at tt. The AND and XOR got there by
the redraws under Cells, Balance: their first layouts measured 13.59 / 12.55 /
18.02% and 4.16 / 3.29 / 10.40%. The mended output stage (Cells, Output
stage) took the buffer's DISCHG imbalance out; it moved the AND and XOR by a
few hundredths of a point. At 125 MHz the energy also depends on the previous
vector, and the AND stays 2.1 points above its schematic. At ss and 125 MHz
every NED grows, as the review of the plan found. The energies of the control
lines and of the inputs come out negative in every cell, so these lines take
back more than they give in a cycle. Where the energy goes, below, shows why.

The MUX2, with its select pair drawn alike and CX poly under its outer data
pads (Cells, Networks), meets every NED row at tt, at 1.25 MHz by 0.04 points.
Before the poly shields it measured 1.13%: its output value was balanced (the
mean energy of the vectors with Y = 1 and Y = 0 differed by 1 aJ), but a
vector with A or B_N high cost about 23 aJ more, because those pads coupled
5 aF to the n-well. The half-step rerun at 125 MHz now completes (Long walks)
and moves no NED by more than 0.010 points. Its NED of all lines together
stays at 4 to 6%, higher than the other cells', because it has three input
pairs on the previous stage's power clock.

Driven by real buffers
----------------------

``python3 -m obrail.energy cssal_and2_1 --driven`` runs the extracted AND at
12.5 MHz and tt with each input pair driven by an extracted ``cssal_buf_1``
instead of ideal sources. The buffers run one phase ahead (their VPC has the
shape of the AND's EVAL and CX), and their own inputs are ideal sources a
phase before them.

==========================  ==================  ==================
Figure                      ideal sources       driven by buffers
==========================  ==================  ==================
VPC NED (%)                 0.68                0.63
VPC NSD (%)                 0.29                0.26
Emin (fJ)                   6.757 (01 -> 00)    6.745 (11 -> 00)
Emax (fJ)                   6.803 (10 -> 11)    6.788 (00 -> 11)
lowest high level (% VDD)   99.94               99.95
==========================  ==================  ==================

Driven, the AND takes about 0.01 fJ less from its VPC a transition, and its
NED stays under 1%. The buffers' VPC takes 7.63 to 7.80 fJ a transition (NED
2.19%), and all lines of the driven run together have an NED of 1.50%. These
figures come from one run of the command on the netlists that the final
extraction of this change wrote. On the AND's first layout the same run gave
12.84% driven against 12.55% with ideal sources, with the same grouping of
energies, so that imbalance was the AND's own.

Driven and loaded by other CSSAL cells, the energy depends more on the data,
and the NED rows are not met. The MUX2 misses 1% at 1.25 and 12.5 MHz, the AND
and XOR miss 10% at 125 MHz, and a buffer that drives a cell misses 1%, as the
buffers of the run above do.

``make plots`` draws the power-clock current of every cell over the whole
walk at each rate, with the cycles of the worst and best transitions marked,
under ``build/plots/``. When a bench fails it still draws every other plot
before it reports the failure. It was not run on this change.

Cross-checks
------------

============================================================================  ==========  ==========  ==========  ==========
Check                                                                         buffer      AND         XOR         MUX2
============================================================================  ==========  ==========  ==========  ==========
ngspice's integral against our trapezoid sum (%)                              0.022       0.020       0.014       0.021
largest change of an NED at half the step, tt (points)                        0.014       0.013       0.006       0.010
lowest high level of a rail in the middle half of hold, tt and ss (% VDD)     98.96       98.84       98.74       98.94
============================================================================  ==========  ==========  ==========  ==========

``tests/test_energy.py`` holds the integration against two hand values on an
RC load (RC/tau = 0.01) driven by the template's ramps: the cycle energy of
both ramps, E = 2 (RC/tau) C V^2 [1 - (RC/tau)(1 - exp(-tau/RC))], and with a
step in place of the ramps, C V^2. Both agree within 1%. A second simulation
checks the bench on an extracted cell: every transition of the extracted AND
at 125 MHz is simulated again alone, after a setup cycle of its previous
vector, and integrated by a measure written in the test, and each energy must
land on the same transition within 0.2%. The AND's transitions differ by
8.8% there, so a shifted or exchanged map from cycles to transitions, or an
integral off by a factor, fails it.

Three faults plant one failing transition among 16 on the extracted AND of
the run, one at each rate: in one cycle the active rail of A starts its ramp a
quarter period late. In the final ``signoff run`` of this change the bench's
check mode found NED of 34.2%, 41.4% and 38.2% at 1.25, 12.5 and 125 MHz, and
named 00 -> 11 as the transition farthest from the mean each time. They ran
on the schematic AND before, while the extracted AND missed its rows.

Device mismatch
---------------

``mismatch_and2`` and ``mismatch_xor2`` run the energy bench at 12.5 MHz
alone, and ``signoff`` samples each ten times with the kit's mismatch models
(``mos_tt_mismatch``) and seeds 1 to 10, through the model header that it
hands the bench. The stretch rows bind the mean NED to 1%, and both miss.
These are the samples of the final ``signoff run`` of this change.

=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Cell     1      2      3      4      5      6      7      8      9      10     mean
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
AND      7.01   0.69   1.19   4.68   3.11   0.58   4.78   2.18   4.53   3.72   3.25
XOR      0.93   2.80   1.62   1.70   7.82   0.66   1.14   1.47   1.66   5.28   2.51
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

Without mismatch the same benches give 0.68% and 0.45%. So at 12.5 MHz the
threshold spread of the devices, not the layout, sets the NED of both cells,
as the review of the plan found with eight samples of an earlier AND (0.55 to
7.3%, mean 3.2%). Which devices matter, and by how much a larger W times L
helps, has not been studied yet.

Reference circuits
------------------

Requirement 6 of the specification puts the same bench on the kit's
``sg13g2_and2_1``, ``sg13g2_xor2_1`` and ``sg13g2_mux2_1``, on a SyAL ver.2 AND
and on a CSSAL AND without Cx. These five are signed off by a configuration of
their own, ``signoff/obrail-study.toml`` (kind analog), which ``make`` runs
after the library's. The kit's cells are listed there with the kit's own GDS
and CDL, so Magic extracts them in the same way as our cells and nothing of the
kit is copied into the project. The two dual-rail references are drawn by
generators in ``layout/`` on our template, with xschem schematics in
``cells/``. A reference must work for its figures to mean anything, so its
swing, integration error and half-step rows bind. Every comparison figure is a
stretch row with no bound, recorded as a goal, so ``report.json`` of the run
holds it.

Static bench
~~~~~~~~~~~~

The kit's cells are static, and the CSSAL input shape does not suit them: a
static gate whose input ramps over a quarter period conducts from VDD to VSS
for the whole ramp. ``python3 -m obrail.static CELL`` therefore holds VDD at a
DC level and each single-rail input at its level for the whole cycle. An input
that changes switches by a 100 ps ramp a quarter period into the cycle, so both
ends of the integration window fall in quiet time. X carries 2 fF, and the
inputs walk the same de Bruijn sequence as for our cells (16 transitions for
the AND and XOR, 64 for the MUX2) at 1.25, 12.5 and 125 MHz. The energy of a
transition is the integral of VDD times its current over the cycle of the new
vector, and the energy drawn from the inputs is reported apart.

A static gate switches in tens of picoseconds, and ngspice lets a step of
T/2000 (40 ps at 12.5 MHz) stand across the edge. The bench steps at most 5 ps
from each edge until 1 ns after it. ngspice has no time-varying maximum step,
but it lands on every source corner, so the first input carries a PWL corner
every 5 ps over that nanosecond, on its own waveform, wherever T/2000 is
longer (1.25 and 12.5 MHz). At 125 MHz T/2000 is 4 ps and no corner is added.
The half-step rerun halves both the maximum step and the corner spacing. Every
corner is written in whole femtoseconds. The walks are cut into pieces as for
our cells, which splits only the MUX2's half-step reruns.

A transition in which the output does not move draws only leakage, a few tens
of attojoules of either sign, so its integration error is taken against the
largest transition of the walk rather than against its own energy. For the same
reason Emin is near zero or negative (a falling input gives charge back to VDD
through the gate overlap), and the NED of a static cell is near or above 100%.
NSD and the mean are the figures to compare.

``tests/test_static.py`` holds the bench against a hand value. An RC load of
12 fF charged from VDD through an ideal switch draws C V^2 per charging, within
1% and with a positive sign, and nothing when it is discharged or held. The
tests also put a near-zero transition into a walk, where an integral
difference just past 5% of the largest transition fails, and check that every
corner lies on the 1 fs grid and that the extra corners leave the input's
waveform as it was.

The SyAL ver.2 AND
~~~~~~~~~~~~~~~~~~

``syal_and2_1`` follows the description in "Charge-sharing symmetric adiabatic
logic in countermeasure against power analysis attacks at cell level"
(Section 3.2 and the caption of its Fig. 3). The letter it cites, "Symmetric
adiabatic logic circuits against differential power analysis" (ETRI Journal,
2010), was searched for in the stored public material that this project can
reach and was not found, so no detail comes from it. The article's figures
are not part of our copy of the text. These details were read as follows.

==========================  ===================================================  ===========================================
Detail                      What the text gives                                  How we read it
==========================  ===================================================  ===========================================
output stage                SyAL was built on ECRL, the simplest dual-rail       MP1 and MP2 cross-coupled from Y and Y_N to
                            adiabatic logic; CSSAL adds the NMOS hold pair of    VPC, with no NMOS latch
                            2N-2N2P
input network               a symmetric input structure; unbalanced charging     every path two devices deep: Y_N-A-N1,
                            in a dual-input gate                                 N1-B-VSS, Y-A_N-N1, Y-B_N-N2, N2-A-VSS,
                                                                                 N2-A_N-VSS; A and A_N drive two gates each,
                                                                                 B and B_N one
bridges                     charge sharing between the internal nodes and        MN7 from Y to Y_N and MN8 from N1 to N2,
                            output voltage equalization while BR is high         both gated by BR
BR timing                   high while an input and its complement are both low  DISCHG's pulse moved into recovery: rises
                            (Fig. 3(b))                                          from 3T/4 to 7T/8, held to 15T/16, falls by T
sizes                       0.6 um / 0.18 um for every device on 0.18 um         our own sizing: network 0.5 um, bridges and
                                                                                 PMOS 0.3 um, L 0.13 um
==========================  ===================================================  ===========================================

With this reading the rising rail carries N1 for A B = 10 and nothing else for
the other vectors, which is the data dependence that the article finds in
SyAL. The cell is 10 sites wide. BR runs on the EVAL track, the line furthest
from VPC, because BR pulses while VPC falls and every attofarad from BR to VPC
hands energy back to the power clock in every transition alike. The layout
still adds to the schematic's NED (Side by side), mostly through BR and N1.

The CSSAL AND without Cx
~~~~~~~~~~~~~~~~~~~~~~~~

``cssal_and2nocx_1`` is ``cssal_and2_1`` with MN3 and MN4 left out and each
output joined to its network rail. Its generator draws the AND without the
pass pair, so the diffusion of Y and NY runs on where MN3's gate stood and the
rest of the layout is the AND's, mirror images included. It keeps the AND's
port list, and CX connects to nothing, so the bench drives it exactly as the
AND.

Side by side
~~~~~~~~~~~~

The table gives every circuit at tt (1.2 V, 25 C) with 2 fF on each output.
For our cells and the two dual-rail references E is the power-clock energy of
a transition, and for the kit's cells the energy drawn from VDD. "Inputs" is
the mean energy drawn from the input lines, and "All lines" the mean of the
power clock (or VDD), the control lines and the inputs together. The figures
come from ``report.json`` of the two sign-off runs named under the table,
through ``python3 -m obrail.study``, which fails on a figure that either
report lacks.

====================  ====  ===========  =========  =========  =======  =======  ===========  ==============
Circuit               MHz   Mean E (fJ)  Emin (fJ)  Emax (fJ)  NED (%)  NSD (%)  Inputs (fJ)  All lines (fJ)
====================  ====  ===========  =========  =========  =======  =======  ===========  ==============
``cssal_buf_1``       1.25  3.605        3.603      3.606      0.09     0.05     0.031        1.872
``cssal_buf_1``       12.5  4.451        4.451      4.452      0.02     0.01     0.039        3.046
``cssal_buf_1``       125   6.897        6.887      6.907      0.30     0.11     0.060        5.914
``cssal_and2_1``      1.25  5.702        5.682      5.726      0.77     0.34     -0.326       3.094
``cssal_and2_1``      12.5  6.777        6.757      6.803      0.68     0.29     -0.240       4.589
``cssal_and2_1``      125   8.178        7.881      8.639      8.77     2.70     -0.052       6.521
``cssal_xor2_1``      1.25  6.169        6.153      6.183      0.48     0.20     -0.326       3.100
``cssal_xor2_1``      12.5  7.248        7.230      7.263      0.45     0.21     -0.242       4.620
``cssal_xor2_1``      125   8.747        8.354      9.064      7.84     3.18     -0.063       6.679
``cssal_mux2_1``      1.25  5.045        5.026      5.075      0.96     0.31     -0.432       2.363
``cssal_mux2_1``      12.5  5.983        5.962      6.009      0.78     0.25     -0.353       3.699
``cssal_mux2_1``      125   7.765        7.626      7.875      3.16     1.02     -0.172       5.990
``cssal_and2nocx_1``  1.25  5.020        4.974      5.088      2.24     0.84     -0.522       2.743
``cssal_and2nocx_1``  12.5  6.211        6.177      6.265      1.41     0.53     -0.442       4.263
``cssal_and2nocx_1``  125   9.242        9.145      9.435      3.07     0.93     -0.248       7.746
``syal_and2_1``       1.25  2.244        1.934      2.990      35.32    19.29    -0.060       2.742
``syal_and2_1``       12.5  1.885        1.601      2.587      38.11    20.97    -0.046       2.411
``syal_and2_1``       125   1.778        1.398      2.591      46.03    23.31    -0.026       2.355
``sg13g2_and2_1``     1.25  2.978        -1.470     9.564      115.37   123.59   0.267        3.244
``sg13g2_and2_1``     12.5  2.883        -1.547     9.413      116.44   127.18   0.253        3.136
``sg13g2_and2_1``     125   2.860        -1.556     9.345      116.65   127.86   0.249        3.109
``sg13g2_xor2_1``     1.25  4.621        -2.735     15.410     117.75   121.77   0.420        5.041
``sg13g2_xor2_1``     12.5  4.480        -2.890     15.335     118.84   125.18   0.385        4.865
``sg13g2_xor2_1``     125   4.414        -2.981     15.323     119.46   126.66   0.370        4.783
``sg13g2_mux2_1``     1.25  7.320        -1.895     19.404     109.77   79.31    0.728        8.047
``sg13g2_mux2_1``     12.5  7.129        -1.992     19.148     110.40   80.95    0.688        7.816
``sg13g2_mux2_1``     125   7.055        -1.977     19.023     110.39   81.36    0.674        7.729
====================  ====  ===========  =========  =========  =======  =======  ===========  ==============

From the ``signoff run`` of both configurations in one ``make`` on commit
01ada9f of this change.

===============================  ========  ========  =======
Mean energy                      1.25 MHz  12.5 MHz  125 MHz
===============================  ========  ========  =======
our AND against the kit's AND    1.92      2.35      2.86
our AND against the SyAL AND     2.54      3.60      4.60
our AND with Cx against without  1.14      1.09      0.88
our XOR against the kit's XOR    1.34      1.62      1.98
our MUX2 against the kit's MUX2  0.69      0.84      1.10
===============================  ========  ========  =======

Ratios of the means in the table above.

Our four cells keep their power-clock energy within 1% over every transition at
1.25 and 12.5 MHz on the bench's ideal input ramps, and the kit's cells vary by
more than their mean (NSD 79 to 128%), as a static cell must: it draws from VDD
only when its output or an inner node rises. The SyAL AND lies between, with
NSD of 19.3 / 21.0 / 23.3%.

Its schematic (one run of the bench on ``netlist/syal_and2_1.spice``) gives NED
of 34.39 / 34.47 / 41.61% against 35.32 / 38.11 / 46.03% extracted, so the
circuit, not the layout, sets most of it, as the article found for SyAL. The
layout still adds 0.9 to 4.4 points, and it does not meet our balance rules in
full. In its extraction BR couples 305 aF to Y against 288 aF to Y_N and 277 aF
to VPC, and B_N couples 81 aF to Y against 30 aF from B to Y_N. Removing single
couplings from a copy of the netlist showed BR's coupling to VPC and N1's to
VSS as the largest causes. A redraw with one BR riser on the stage's axis came
within 0.5 points of the schematic at 12.5 and 125 MHz, but fell 2.3 points
below it at 1.25 MHz and left BR 12% apart on the two rails, so it was not
kept. The SyAL figures may therefore flatter our cells by up to 4.4 points of
NED.

On mean energy our cells do not win against the kit's at these loads. The
AND's power clock takes 1.9 to 2.9 times what the kit's AND draws from VDD.
Part of that energy only passes through: the power clock charges the control
lines and inputs through coupling, and they take it back (Where the energy
goes). Counted over every line, the AND takes 3.09 fJ a transition at
1.25 MHz against 3.24 fJ for the kit's AND, and 4.59 against 3.14 fJ at
12.5 MHz. A power-clock generator that recovers charge is not part of either
figure. The SyAL AND takes less from its power clock than ours, because it has
no charge-sharing phase that empties every node before each evaluation and no
Cx pair, and it pays for that in balance.

Cx costs our AND 9 to 14% of its power-clock energy at 1.25 and 12.5 MHz and
halves its NED there (0.77 and 0.68% with Cx against 2.24 and 1.41%
without). At 125 MHz the AND without Cx takes 13% more and has the lower NED
(3.07 against 8.77%). We have not studied why the Cx pair turns from a help
into a cost at the highest rate.

For context, the article's Table 1 (0.18 um, 1.8 V) gives the CSSAL AND a mean
of 19.92, 21.59 and 19.48 fJ at the three rates against 12.39, 12.78 and
18.48 fJ for SyAL (1.61, 1.69 and 1.05 times), with NED of 1.39, 1.15 and
22.45% against 55.18, 50.46 and 44.08%. Its Discussion gives the CSSAL GF(2^4)
multiplier at 12.5 MHz 13.02 pJ a cycle with the Cx pair and 5.36 pJ without
(2.43 times), against 6.11 pJ for SyAL. Our ratios with and without Cx are far
smaller than the article's, on a single gate rather than a multiplier.

The soundness rows of the references, from the same study run:

====================  =====================  ========================  ===================
Circuit               Integration error (%)  Half-step shift (points)  Lowest high (% VDD)
====================  =====================  ========================  ===================
``sg13g2_and2_1``     0.071                  0.028                     100.00
``sg13g2_xor2_1``     0.188                  0.027                     100.00
``sg13g2_mux2_1``     0.127                  0.030                     100.00
``syal_and2_1``       0.016                  0.027                     99.92
``cssal_and2nocx_1``  0.018                  0.014                     99.37
====================  =====================  ========================  ===================

For the kit's cells the integration error is a share of the walk's largest
transition, for the dual-rail references a share of each transition's own
energy. Every row binds at 5%, 0.1 points and 90% (the locked limits), and
all pass. The fault ``syal_path_cut`` cuts the SyAL AND's path from Y through
MN3 to MN2 in the schematic and the layout alike (LVS still matches), and the
bench then fails its swing row.

Where the energy goes
---------------------

``python3 -m obrail.quarters cssal_and2_1 --rate 1p25 --rate 12p5`` runs the
bench's walk on the extracted AND and splits each line group's energy by
quarter of the cycle. Each quarter's energies add up to the bench's cycle
energy, or the command fails. The table gives the mean over the 16
transitions, from one run on the extracted AND that ``make extract`` wrote on
this change.

========  =======  ==============  =========  ==========  =============
Rate      Lines    Quarter         Mean (fJ)  Least (fJ)  Greatest (fJ)
========  =======  ==============  =========  ==========  =============
1.25 MHz  vpc      charge sharing  0.000      0.000       0.000
1.25 MHz  vpc      evaluation      8.915      8.909       8.930
1.25 MHz  vpc      hold            2.652      2.638       2.669
1.25 MHz  vpc      recovery        -5.865     -5.865      -5.865
1.25 MHz  vpc      whole cycle     5.702      5.682       5.726
1.25 MHz  control  charge sharing  6.487      6.462       6.505
1.25 MHz  control  evaluation      -3.160     -3.167      -3.156
1.25 MHz  control  hold            -5.610     -5.632      -5.588
1.25 MHz  control  recovery        0.000      0.000       0.000
1.25 MHz  control  whole cycle     -2.283     -2.309      -2.263
1.25 MHz  input    charge sharing  2.049      1.997       2.124
1.25 MHz  input    evaluation      -0.743     -0.761      -0.731
1.25 MHz  input    hold            -1.632     -1.665      -1.601
1.25 MHz  input    recovery        0.000      0.000       0.000
1.25 MHz  input    whole cycle     -0.326     -0.354      -0.272
12.5 MHz  vpc      charge sharing  0.000      0.000       0.000
12.5 MHz  vpc      evaluation      9.740      9.734       9.757
12.5 MHz  vpc      hold            2.668      2.655       2.685
12.5 MHz  vpc      recovery        -5.632     -5.632      -5.632
12.5 MHz  vpc      whole cycle     6.777      6.757       6.803
12.5 MHz  control  charge sharing  6.789      6.764       6.809
12.5 MHz  control  evaluation      -3.139     -3.147      -3.135
12.5 MHz  control  hold            -5.599     -5.622      -5.577
12.5 MHz  control  recovery        0.000      0.000       0.000
12.5 MHz  control  whole cycle     -1.949     -1.983      -1.928
12.5 MHz  input    charge sharing  2.089      2.030       2.175
12.5 MHz  input    evaluation      -0.707     -0.726      -0.696
12.5 MHz  input    hold            -1.621     -1.652      -1.591
12.5 MHz  input    recovery        0.000      0.000       0.000
12.5 MHz  input    whole cycle     -0.240     -0.275      -0.173
========  =======  ==============  =========  ==========  =============

The control lines (EVAL, CX and DISCHG) and the inputs are charged by their
own sources in charge sharing, while VPC is at 0. In evaluation VPC ramps up,
and the rising rail pulls charge through the gate overlaps and the wiring into
EVAL, CX and the active input, which their sources hold at VDD. A source that
takes in charge at VDD takes in energy, so these lines go negative there. In
hold the same lines ramp down and return most of what they took in charge
sharing, while the high rail, still coupled to them, is held at VDD by VPC,
which pays for it (the power clock's hold quarter). In recovery the rail falls
again, but the control lines and inputs are at 0 V then, and a line at 0 V
exchanges no energy whatever its current. So about 2.6 fJ a transition at
1.25 MHz travels from VPC through coupling capacitance into the control and
input sources and is never returned on VPC. The power clock's 5.70 fJ is the
cell's own loss of 3.09 fJ (all lines) plus that transfer. The split also
shows where the data dependence sits. On VPC the transitions differ only in
evaluation (by 21 aJ at 1.25 MHz) and hold (by 31 aJ), and the recovery
quarter is the same for every transition. The inputs' charge-sharing quarter
spreads most (127 aJ), which is why the NED of all lines together is three
times that of VPC.

The article's figures
---------------------

The one set of figures of the article that we can check is Table 1 of
"Charge-sharing symmetric adiabatic logic in countermeasure against power
analysis attacks at cell level" (Microelectronics Journal, 2013).

Table 1 of the article
~~~~~~~~~~~~~~~~~~~~~~

The table gives Emin, Emax, mean, sigma, NED and NSD of an AND, an XOR and a
GF(2^4) cellular multiplier in SAL, SyAL, CSSAL (the article's "Proposed"
column) and TDPL, each at 1.25, 12.5 and 125 MHz. It is copied into
``tests/fixtures/paper_table1.csv``, and ``tests/test_merit.py`` recomputes
every NED from its Emin and Emax with ``obrail.merit.ned``.

The energies are printed to 0.01 fJ and the NED figures look truncated, not
rounded. The CSSAL AND at 1.25 MHz has 19.79 and 20.07 fJ, which give 1.3951%
(printed 1.39), and the TDPL AND at 1.25 MHz has 128.08 and 134.82 fJ, which
give 4.9993% (printed 4.99, where rounding would give 5.00). Both cases must
come out exactly when truncated. Every other row is held to its printed NED
within the change that rounding its two energies can make, plus 0.01 points
for the truncation:

    tolerance (points) = 100 (0.005 / Emax) (1 + Emin / Emax) + 0.01

For example, the CSSAL AND at 1.25 MHz is allowed 0.059 points and the TDPL
multiplier at 1.25 MHz 0.010 points.

==================  =====  =====  =======  ==========  =========  =======
Group               Style  MHz    Printed  Recomputed  Tolerance  Within
==================  =====  =====  =======  ==========  =========  =======
NAND/AND            SAL    1.25   56.99    56.884      0.069      no
NAND/AND            SAL    12.5   38.51    38.544      0.077      yes
NAND/AND            SAL    125    30.17    30.165      0.049      yes
NAND/AND            SyAL   1.25   55.18    55.164      0.046      yes
NAND/AND            SyAL   12.5   50.46    96.287      0.036      no
NAND/AND            SyAL   125    44.08    44.091      0.042      yes
NAND/AND            CSSAL  1.25   1.39     1.395       0.059      yes
NAND/AND            CSSAL  12.5   1.15     1.152       0.056      yes
NAND/AND            CSSAL  125    22.45    22.450      0.051      yes
NAND/AND            TDPL   1.25   4.99     4.999       0.017      yes
NAND/AND            TDPL   12.5   2.11     2.106       0.018      yes
NAND/AND            TDPL   125    4.41     4.406       0.018      yes
XNOR/XOR            SAL    1.25   33.78    33.744      0.112      yes
XNOR/XOR            SAL    12.5   26.78    26.759      0.081      yes
XNOR/XOR            SAL    125    28.43    28.416      0.039      yes
XNOR/XOR            SyAL   1.25   58.39    58.405      0.065      yes
XNOR/XOR            SyAL   12.5   48.98    48.983      0.067      yes
XNOR/XOR            SyAL   125    35.33    35.554      0.051      no
XNOR/XOR            CSSAL  1.25   1.38     1.444       0.059      no
XNOR/XOR            CSSAL  12.5   0.92     0.918       0.056      yes
XNOR/XOR            CSSAL  125    16.09    16.079      0.056      yes
XNOR/XOR            TDPL   1.25   0.65     0.647       0.017      yes
XNOR/XOR            TDPL   12.5   0.69     0.687       0.018      yes
XNOR/XOR            TDPL   125    0.29     0.286       0.018      yes
GF(2^4) multiplier  SAL    1.25   36.78    36.778      0.012      yes
GF(2^4) multiplier  SAL    12.5   50.63    50.631      0.011      yes
GF(2^4) multiplier  SAL    125    none                             no data
GF(2^4) multiplier  SyAL   1.25   31.02    31.020      0.012      yes
GF(2^4) multiplier  SyAL   12.5   25.49    25.490      0.012      yes
GF(2^4) multiplier  SyAL   125    18.34    18.337      0.011      yes
GF(2^4) multiplier  CSSAL  1.25   21.35    21.348      0.013      yes
GF(2^4) multiplier  CSSAL  12.5   11.54    11.536      0.013      yes
GF(2^4) multiplier  CSSAL  125    23.97    23.967      0.011      yes
GF(2^4) multiplier  TDPL   1.25   1.95     1.950       0.010      yes
GF(2^4) multiplier  TDPL   12.5   3.76     3.757       0.010      yes
GF(2^4) multiplier  TDPL   125    3.89     3.887       0.010      yes
==================  =====  =====  =======  ==========  =========  =======

The article has no SAL multiplier at 125 MHz, because SAL did not work there
in its simulation, so the fixture leaves that record empty.

Rows that do not recompute
~~~~~~~~~~~~~~~~~~~~~~~~~~

Four NED figures do not follow from the Emin and Emax printed beside them. In
each case the table's energies and its NED disagree, and we cannot tell from
the text which of them is wrong.

- NAND/AND, SAL, 1.25 MHz: 5.23 and 12.13 fJ give 56.88%, printed 56.99%.
- NAND/AND, SyAL, 12.5 MHz: 0.73 and 19.66 fJ give 96.29%, printed 50.46%.
  The printed figure needs an Emin near 9.74 fJ, and 0.73 fJ is far below the
  Emin of every other AND.
- XNOR/XOR, SyAL, 125 MHz: 12.96 and 20.11 fJ give 35.55%, printed 35.33%.
- XNOR/XOR, CSSAL, 1.25 MHz: 19.80 and 20.09 fJ give 1.44%, printed 1.38%.

The article does not give the 16 energies of a row, so the full NSD cannot be
recomputed. The tests instead hold the printed NSD against sigma/mean of the
printed sigma and mean, with the same tolerance (sigma in place of Emin, the
mean in place of Emax). Six rows miss:

- NAND/AND, SAL, 1.25 MHz: 1.55 over 6.36 fJ gives 24.37%, printed 24.23%.
- NAND/AND, CSSAL, 1.25 MHz: 0.08 over 19.92 fJ gives 0.40%, printed 0.44%.
  A sigma printed to 0.01 fJ leaves this row only 0.035 points.
- XNOR/XOR, SyAL, 125 MHz: 2.49 over 9.58 fJ gives 25.99%, printed 18.37%.
  The mean of 9.58 fJ lies below the row's Emin of 12.96 fJ and repeats the
  mean of the 1.25 MHz column, so the table's mean does not agree with its
  Emin and Emax.
- GF(2^4) multiplier, SAL, 12.5 MHz: 85.42 over 506.78 fJ gives 16.86%,
  printed 18.83%.
- GF(2^4) multiplier, CSSAL, 12.5 MHz: 11.15 over 333.86 fJ gives 3.34%,
  printed 3.32%.
- GF(2^4) multiplier, CSSAL, 125 MHz: 43.73 over 715.62 fJ gives 6.11%,
  printed 7.10%.

Note that the TDPL AND at 12.5 MHz recomputes in both figures, yet its mean
(124.39 fJ) equals its Emax while its Emin is 2.62 fJ lower, which 16 energies
cannot give. The tests do not check this.

Each miss is a pytest xfail with its figures as the reason, and one test
compares the list of rows that miss with the list written in the test, so a
change to the fixture or to ``obrail/merit.py`` that moves a row shows up.
The fault ``tests/faults/ned_swapped.patch`` exchanges Emin and Emax in
``ned``, and ``tests/test_merit.py`` then fails.
