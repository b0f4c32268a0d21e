Cells
=====

Every cell has the 2N-2N2P output stage of the article with the CSSAL controls
added, and differs from the others only in its evaluation network. Ports come
in the order of the xschem ``.subckt`` line: the input rails, then Y and Y_N,
then VPC, DISCHG, EVAL, CX and VSS.

=================  =====================  ====================================  ===============
Cell               Function               Network                               Size (um)
=================  =====================  ====================================  ===============
``cssal_buf_1``    Y = A                  NY-A_N-X, NY_N-A-X                    3.84 x 7.56
``cssal_and2_1``   Y = A & B              equal-depth balanced AND, 8 devices   7.20 x 7.56
``cssal_xor2_1``   Y = A ^ B              six-device XOR                        7.20 x 7.56
``cssal_mux2_1``   Y = S ? B : A          eight devices, S next to the rails    7.20 x 7.56
=================  =====================  ====================================  ===============

Devices are sg13_lv at L = 0.13 um. Network and Cx devices are 0.5 um wide,
MN8 0.8 um, the hold pair, the bridge MN7 and all PMOS 0.3 um.

Output stage
------------

The output stage fills the lower half of the cell. MN7 sits over the lower VSS
rail with Y on its left and Y_N on its right. Above it are the hold pair MN1
and MN2 with their common VSS in the middle, and at the foot of the n-well the
PMOS pair MP2 and MP3 on the same two gate columns, so each side is an
inverter whose poly runs straight from NMOS to PMOS. MP1 stands on the common
source P of MP2 and MP3 as a vertical device, with VPC at its head next to the
n-well tap. DISCHG leaves MN7's gate on a poly run out to a riser on each side
of the stage, and each riser carries on up past the DISCHG line to MP1's gate,
which runs in poly across the cell to meet it.

Y runs up the left side and Y_N up the right side as mirror images. The one
place where they differ is the cross-coupling: Y reaches the right gate column
on the lower of two Metal1 tracks between the NMOS and PMOS rows, and Y_N
reaches the left column on the upper one. The tracks do not see the same
surroundings. The upper one lies below the DISCHG line and over the n-well
edge, next to P, and the lower one under the EVAL line and next to the hold
pair's VSS. So each rail gets a short spur in the other's place: Y one at
3.45 um beside MP1's VPC contact, and Y_N one up from MN7 beside the VSS
column. With the spurs, and with MP1's gate taken out to the risers so that no
DISCHG pad stands over the crossing, the buffer's rising set couples 556.5 and
550.9 aF to DISCHG for A = 0 and A = 1 (it was 660.5 and 618.9 aF) and the
deck's largest spread is 0.36% (it was 1.27%). These are from the final
``signoff run`` of this change. A Metal2 roof on EVAL over both tracks evened
DISCHG to within 1 aF in a trial, but routed Metal2 must keep 0.24 um from
such a wide shape (M2.e), and the block's detailed router then took two and a
half times as long, so it is not drawn.

Networks
--------

In ``cssal_buf_1`` the network is one strip under the upper rail, drawn as a
mirror image about the cell's centre line::

    Y | CX | NY | A_N | X | A | NY_N | CX | Y_N

X has no contact: MN8 stands on it as a vertical device and reaches the upper
VSS rail, and its EVAL gate runs out to both cell edges and down to the EVAL
line.

The AND network is not symmetric under the exchange of the rails, so
``cssal_and2_1`` uses two strips in one row::

    Y | CX | NY | B_N | N4 | EVAL | X | B | N1 | A_N | NY | A | N3 | A_N | NY_N | A | N1
    N3 | VSS | NY_N | CX | Y_N

The strips are not mirror images, but their outer ends are: Y | CX | NY on the
left faces Y_N | CX | NY_N on the right, and the output stage is centred
between the Y and Y_N columns, 0.02 um right of the cell centre. N1 and N3
each have one shared and one end diffusion of the same size, and NY and NY_N
two shared ones.

The A and A_N gates alternate (A_N, A, A_N, A), so each pair spans the same
1.02 um. A_N is joined on poly above the strip and A below it, each 0.18 um
past the middle gate of the other, so the two joins are mirror images about
the strip and have the same GatPoly. The A_N pin hangs from its first gate on
the pin row, and the A pin sits on its bar.

MN8 stands on X as in the buffer, and its gate is one poly with MN11. EVAL
runs on that poly to a riser at the left edge, and a twin riser with its own
poly stub stands at the right edge, each 3.35 um from the centre of the output
stage, so Y and Y_N run beside the same EVAL metal. The CX gates step in to
their line as mirror images.

NY and NY_N are joined by Metal2 runs of the same length (2.74 um) on the
contact row. N1 climbs on Metal2 to a run over the VSS rail, and N3 runs on
Metal1 at 6.94 um, below it, so the two cross only where N1 climbs. In the
first redraw they ran side by side on Metal2 and coupled 0.62 fF, which alone
cost 2.8 points of NED at 125 MHz. N1 reaches 0.55 um past its left via over
the rail and has a 0.925 um spur over the NY_N run, and N3 reaches 0.10 um past
its left riser. These lengths set N1 against N3 in the deck's sums and were
chosen with the deck and the energy bench. The dummy MN14 takes its gate up to
a contact under the VSS rail, to the right of the gate to clear the N3 riser.

The XOR network (NY-A-N1, NY_N-A_N-N1, NY-A_N-N1_N, NY_N-A-N1_N, N1-B-X,
N1_N-B_N-X) maps onto itself when the rails, N1 and N1_N, and B and B_N are
exchanged, with A and A_N each kept. ``cssal_xor2_1`` is therefore drawn as a
mirror image about the centre line, with one main strip and the CX devices in
short strips at the ends::

    Y | CX | NY   N1_N | A_N | NY | A | N1 | B | X | B_N | N1_N | A | NY_N | A_N | N1   NY_N | CX | Y_N

Each A_N device joins the rail of one half to the branch node of the other,
so N1 and N1_N have to cross the cell. Two nets that are mirror images of each
other cannot both cross the centre line on one layer, so the wiring is a
mirror image everywhere except at the centre: N1 runs on the contact row and
steps over there on Metal1, and N1_N steps over one level up on Metal2. N1
carries a dummy riser and N1_N a dummy stub, each the twin of the other's
crossing piece, so the two nets have the same metal on every layer. Both
branch risers run up beside the NY and NY_N risers, and the crossing Metal1
reaches 0.17 um past the branch contacts, so N1 couples to NY as much as the
strip end couples it to NY_N. The NY and NY_N hops to the CX strips are mirror
images on one Metal2 track at 7.0 um.

Every A and A_N gate has its own pin pad on the pin row. Equal Metal1 drops
run from the pads down to one poly bar for each net, between the n-well and
the pins, A at 4.82 um and A_N at 5.215 um. The drops, bulges and contacts are
the same for both nets, and the bar lengths and a thicker middle of the A bar
give them the same GatPoly area and perimeter. Poly near the n-well edge still
couples to VPC, and only the lower bar would see it, so a CX poly line runs
under the A bar as a screen. It takes the CX coupling to the well instead,
which is the same in every vector. The Metal1 on the CX pads reaches up to
5.75 um, between the outer A_N drops and Y or Y_N. MN8 stands on X as in the
buffer, EVAL leaves its gate on a poly run to risers at both cell edges, and
B and B_N have one pad each, under their gates.

The MUX2 network was found by ``python3 -m obrail.search cssal_mux2_1``.
The search enumerates two-level networks, in which every device joins NY or
NY_N to an internal node or an internal node to X, with gates on the six
input rails, all devices 0.5/0.13 um, up to four internal nodes and
eight devices, and no two devices of one node on the same net and gate. Each
candidate is judged by the balance criterion of the output stage above: for
every input vector the falling rail must reach X through a path of the same
depth and sizes, the rising side must carry the same device terminals, off
devices included, and each input rail must drive the same gates as its
complement. The search tried 359,028 candidates in about 4 s. No network with
fewer than eight devices is balanced, and at eight devices exactly one is::

    NY   - S   - N1   - B_N - X        NY   - S_N - N2   - A_N - X
    NY_N - S   - N1_N - B   - X        NY_N - S_N - N2_N - A   - X

S and S_N sit next to the rails and the data inputs next to X. For every input
vector the falling rail reaches X through two devices, and the rising side is
the rising rail and one internal node, with four device terminals. The
network maps onto itself when NY and NY_N are exchanged and A and B are
complemented, so its halves can be drawn as mirror images, and N1/N1_N and
N2/N2_N are the twin nodes that the rail-balance deck pairs by name.
``python3 -m obrail.networks NETLIST CELL`` judges a drawn cell's schematic
network by the same rule, and the buffer, AND and XOR pass it.

``cssal_mux2_1`` is drawn as a mirror image about the centre line, like the
buffer, but S must map onto S_N. The network is one strip, with a short CX
strip (Y | CX | NY) beyond each end, and its left half is the right half
turned end for end::

    X | B_N | N1 | S | NY | S_N | N2 | A_N | X | B | N1_N | S | NY_N | S_N | N2_N | A | X

The centre mirror then maps S onto S_N, A onto B_N and A_N onto B, while the
devices and the LVS netlist stay those of the search. Each select net joins
one outer and one inner gate, so both joins are equally long and they must
cross once. The inner gates end on an upper poly track at 5.13 um and the
outer gates run through their pins on to a lower track at 4.735 um. S_N
crosses over S on Metal1, from a contact on its inner gate down to the lower
track, and S carries the same Metal1 and contacts on the upper track to its
inner gate, so each select net has three contacts and equal metal on every
layer. Mirroring alone is not enough, because each select net must also couple
equally to the Y and Y_N sides and to VPC (each aF of select-to-VPC difference
costs about 1.4 aJ at 1.25 MHz, and the deck does not see it). A stub on S
down over the n-well, a short stub on S_N beside its inner gate and Metal1
tails down both outer select gates level those couplings to 84.5 and 82.9 aF.
Their lengths were set with the deck and the energy bench.

The data rails are not mirror images of their complements: the mirror maps A
onto B_N, so A and B_N sit on the outer gates and A_N and B on the inner ones,
whose pads lie over the S run. The outer pads had nothing under them and
coupled 5 aF to the n-well, so a vector with A or B_N high cost about 23 aJ
more at 1.25 MHz. A stub of CX poly under each outer pad, at 5.20 um from the
CX gate to 1.80 um from the centre, takes that coupling over (2.1 aF remain).
Coupling to CX costs the power clock nothing, because CX has its own source.
The outer rails still couple more than the inner ones to the output rail of
their side, to NY, to X and to CX (16.9, 14.2, 21.7 and 31.5 aF against 0,
2.1, 9.2 and 2.4 aF). Twins of these couplings, added to the inner rails in a
copy of the extracted netlist, left the NED where a VPC twin alone had brought
it (0.87%), so they are not drawn. The stub is poly only: CX Metal1 there would be a
pin shape beside the data pads, and with it the block's detailed router was
still running after 23 minutes on two threads.

S's Metal1 run between the A_N and B pads is a pin as well as its pad. In the
block's lower rows the pin row lies between the CX line and the X run on
Metal2, and only one Metal3 track there has room for a Via2. With one pad for
each select net on that track the detailed router iterated for half an hour on
Metal2 spacing to the X run and the CX line; with S also reachable in the free
centre of the pin row, the MUX2 left no violation after the fourth iteration.

MN8 stands on the middle X, and the X contacts at the two ends of the strip
join it on a Metal2 run just above the strip. Each NY reaches its CX strip on a
Metal1 run above the network. EVAL runs on poly from MN8 across the strip to a
contact over each CX strip and drops to its line outside Y and Y_N. The EVAL
risers and the CX strips set the width at 15 sites.

Checks run
----------

All four cells pass the kit's KLayout DRC with its full rule set, Magic and
Netgen LVS against the xschem netlists, abutment in every pair and flip, the
LEF and originality checks, and the static-mode logic check at tt and ss, all
in ``signoff run``. The function test passes every input vector on all four
extracted cells; the levels it prints are in the CI log.

Balance
-------

The rail-balance deck, the branch-symmetry check and the energy-balance bench
judge every cell in ``signoff run`` (see Balance checks and Energy study). The
cells were first drawn to pass DRC and LVS and then mended for balance, with
their networks and schematics unchanged. Two findings shaped the mending. A
coupling that the deck weighs equally can cost very different energy: on the
extracted AND at 1.25 MHz each aF between the rising output rail and a high
input, EVAL or CX costs 1.58 aJ, against 0.23 aJ to VSS. And input poly near
the n-well couples to VPC, which costs 1.44 aJ per aF on every vector where
that input is high, although the deck does not see it. The n-well band of the
template therefore ends just above the n-well tap, at 4.55 um instead of
5.26 um (Cell template), and the cells keep their input joins out of it.

The tables give each mended cell at tt. A figure in the last column comes from
the final ``signoff run`` of this change (rails, symmetry and energy benches),
with the mended output stage in every cell; the earlier ones come from the
``signoff run`` on that layout, or from the bench commands where a column says
so.

===============================  ===================================  ===================================  ===================================
``cssal_and2_1``                 first layout                         second layout (bench commands)       third layout
===============================  ===================================  ===================================  ===================================
width                            15 sites, 7.20 um                    15 sites, 7.20 um                    15 sites, 7.20 um
deck, largest spread             14.55%, rising total, AB=11 vs 00    0.92%, rising total, AB=11 vs 10     0.82%, falling total, AB=00 vs 11
deck, layers over limit          3 (A/A_N GatPoly, NY/NY_N M1, M2)    1 (A/A_N GatPoly)                    0
NED 1.25 / 12.5 / 125 MHz        13.59 / 12.55 / 18.02%               0.65 / 0.63 / 10.84%                 0.77 / 0.68 / 8.77%
===============================  ===================================  ===================================  ===================================

The second layout gave the EVAL riser a twin and the NY and NY_N runs equal
lengths. Two rows still missed: at 125 MHz the 0.62 fF between the N1 and N3
runs cost 2.8 points of NED (the bench gave 8.05% with that capacitor taken
out of a copy of the netlist), and A_N, joined above the strips, had half
again the GatPoly of A. The third layout puts N1 over the rail and N3 on
Metal1 (0.19 fF between them), alternates the A and A_N gates so that their
joins are mirror images, and stands on the lowered n-well band, which took the
coupling of A to VPC from 56.7 to 18.3 aF (A_N 16.2 and 6.4 aF).

===============================  ===================================  ===================================
``cssal_xor2_1``                 first layout                         second layout
===============================  ===================================  ===================================
width                            15 sites, 7.20 um                    15 sites, 7.20 um
deck, largest spread             9.72%, rising total, AB=11 vs 00     0.80%, rising total, AB=11 vs 10
deck, layers over limit          4                                    0
NED 1.25 / 12.5 / 125 MHz        4.16 / 3.29 / 10.40%                 0.48 / 0.45 / 7.84%
===============================  ===================================  ===================================

In the first XOR, N1 and N1_N crossed the cell on two Metal2 levels, and the
A_N loop ran under the n-well tap (0.40 fF to VPC against 0.14 fF for A). The
second layout is the one under Networks. Its lower N1 run sits 0.21 um above
the pin vias' Metal2 (Routed block), and A and A_N couple 8.7 and 3.6 aF to
VPC.

===============================  ===================================  ===================================  ===================================
``cssal_mux2_1``                 first layout                         second layout                        third layout
===============================  ===================================  ===================================  ===================================
width                            15 sites, 7.20 um                    15 sites, 7.20 um                    15 sites, 7.20 um
deck, largest spread             1.52%, rising to active S, 000/011   1.40%, rising to active S, 000/011   0.75%, rising to active A or B
deck, layers over limit, cuts    2 (S/S_N GatPoly, Metal1), 1         2 (S/S_N GatPoly, Metal1), 1         0, 0
NED at tt                        no figure (bench fails)              no figure (bench fails)              0.96 / 0.78 / 3.16%
NED at T/2000 (bench commands)   2.32 / 1.94 / 3.59%                  1.51 / 1.25 / 3.28%
===============================  ===================================  ===================================  ===================================

The first two layouts drew S and S_N differently: S was a poly run with one
pin on the centre line, S_N a pin on each gate joined on Metal1, and S_N
coupled 46 aF to VPC against 28 aF for S. The third layout is the one under
Networks. Twisting the pair with one crossing on the centre line and an identical
hop on the other line, as first planned, gave the same metal on both nets but
a deck of 1.65% and a NED of 1.28% at 12.5 MHz, because S's low Metal1 coupled
50 aF to Y. The stubs and tails of the final version were then set with the
deck and the bench. The shared output stage was mended at the same time, which
moved the MUX2's NED at 1.25 MHz from 0.95% to 1.13%, and the CX poly under
the outer data pads brought it back to 0.96%. A larger shield with CX Metal1
under the pads gave 0.63 / 0.49 / 3.09%, but its Metal1 became pin shapes
beside the data pads, and the block's router had not finished after
23 minutes on two threads, so it is not drawn. The margin at 1.25 MHz is
therefore small (0.04 points).

Until the bench cut long walks into pieces (Energy study, Long walks), its
half-step rerun of the MUX2 at 125 MHz stopped with "Timestep too small" at
506 ns, so none of the first two layouts had a figure at tt.
