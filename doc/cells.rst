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
source P of MP2 and MP3 as a vertical device, with its gate across it, DISCHG
contacts on both sides and VPC at its head, next to the n-well tap.

Y runs up the left side and Y_N up the right side as mirror images. The one
place where they differ is the cross-coupling: Y reaches the right gate column
on the lower of two Metal1 tracks between the NMOS and PMOS rows, and Y_N
reaches the left column on the upper one. DISCHG leaves MN7 on a poly run to
contacts on both sides, which rise on Metal1 to the DISCHG line.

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

    Y | CX | NY | B_N | N4 | EVAL | X | B | N1 | A_N | NY | A | N3
    N1 | A | NY_N | A_N | N3 | VSS | NY_N | CX | Y_N

The strips are not mirror images, but their outer ends are: Y | CX | NY | B_N
on the left faces Y_N | CX | NY_N | VSS on the right, and the output stage is
centred between the Y and Y_N columns, 0.02 um right of the cell centre. The
inner part, from MN6 to the dummy MN14, is a mirror image about the middle of
the gap between the strips when N1 and N3, and NY and NY_N, are exchanged.
Only the gates of MN6 (B) and MN14 (VSS) differ there, so N1 and N3 each have
one shared and one end diffusion of the same size.

MN8 stands on X as in the buffer, and its gate is one poly with MN11. EVAL
runs on that poly to a riser at the left edge, and a twin riser with its own
poly stub stands at the right edge, each 3.35 um from the centre of the output
stage, so Y and Y_N run beside the same EVAL metal. The CX gates step in to
their line as mirror images.

NY and NY_N are joined by Metal2 runs of the same length (2.74 um) on a track
just above the contacts. N1 and N3 use two tracks above that, N1 at 6.60 um
and N3 at 7.01 um, and all four of their risers end at the same height. The
N1 run reaches 0.60 um left and 1.20 um right of its vias, so that it lies
between the N3 run and the NY and NY_N runs. Without it, N3 coupled 0.15 fF to
NY_N and 0.03 fF to NY. These two lengths were set with the rails deck and the
energy bench.

A is joined by a poly bridge under the gap between the strips, on the pin row,
and A_N by a poly run above the strips, which passes under the N1 and N3
risers. Poly below the pin row couples to the n-well, which is VPC: with the
bridge at 5.12 um, A coupled 87 aF to VPC against 21 aF for A_N, and every
vector with A high drew about 0.09 fJ more from VPC at 1.25 MHz. The A_N run is the longer
of the two, so A and A_N differ in GatPoly (0.42 against 0.63 um2), which the
rails deck reports. The dummy MN14 takes its gate up to a contact under the
VSS rail, to the right of the gate to clear the N3 riser.

The XOR network (NY-A-N1, NY_N-A_N-N1, NY-A_N-N1_N, NY_N-A-N1_N, N1-B-X,
N1_N-B_N-X) maps onto itself when the rails, N1 and N1_N, and B and B_N are
exchanged, with A and A_N each kept. ``cssal_xor2_1`` is therefore drawn as a
mirror image about the centre line, with one main strip and the CX devices in
short strips at the ends::

    Y | CX | NY   N1_N | A_N | NY | A | N1 | B | X | B_N | N1_N | A | NY_N | A_N | N1   NY_N | CX | Y_N

Each A_N device joins the rail of one half to the branch node of the other,
so N1 and N1_N have to cross the cell. Two nets that are mirror images of each
other cannot both cross the centre line on one layer, so the halves differ
here: N1 and the short NY hop run on the lower of two Metal2 levels above the
strip, and N1_N and the NY_N hop on the upper one. MN8 stands on X as in the
buffer, and EVAL leaves its gate on a poly run to risers at both cell edges.
The two A gates are joined by a Metal1 bar, which is the A pin, and the two
A_N gates by a poly loop that passes below the n-well tap, with a pin pad on
each gate. B and B_N have one pad each, under their gates.

The MUX2 network was found by ``python3 -m obrail.networks search
cssal_mux2_1``. The search enumerates two-level networks, in which every device
joins NY or NY_N to an internal node or an internal node to X, with gates on
the six input rails, all devices 0.5/0.13 um, up to four internal nodes and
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
N2/N2_N are the twin nodes that the rail-balance deck pairs by name. The same
command with ``check NETLIST CELL`` judges a drawn cell's schematic network,
and the buffer, AND and XOR pass it.

``cssal_mux2_1`` is drawn as a mirror image about the centre line, like the
buffer. The network is one strip, with a short CX strip (Y | CX | NY) beyond
each end::

    X | A_N | N2 | S_N | NY | S | N1 | B_N | X | B | N1_N | S | NY_N | S_N | N2_N | A | X

MN8 stands on the middle X, and the X contacts at the two ends of the strip
join it on a Metal2 run just above the strip. Each NY reaches its CX strip on a
Metal1 run above the network. The two S gates are the inner pair and meet on a
poly run under the B and B_N pins, with the S pin on the centre line. Each S_N
gate carries its own pin pad, and the two pads are joined on Metal1 below the S
run. EVAL runs on poly from MN8 across the strip to a contact over each CX
strip and drops to its line outside Y and Y_N. Only S, S_N, X and EVAL cross
the centre line, and each maps onto itself, so the halves differ only in the
output stage. The EVAL risers and the CX strips set the width at 15 sites.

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
judge every cell in ``signoff run`` (``doc/checks.rst`` and
``doc/results.rst``). The AND is the one cell mended so far. Its first layout
passed DRC and LVS, but its EVAL riser ran beside Y only, its A_N loop was
longer than the A bridge and its Metal2 runs differed in length. It was
redrawn as described under Networks, with the network and the schematic
unchanged.

===============================  ===================================  ===================================
``cssal_and2_1`` at tt           first layout                         redrawn
===============================  ===================================  ===================================
width                            15 sites, 7.20 um                    15 sites, 7.20 um
deck, largest spread             14.55%, rising total, AB=11 vs 00    0.92%, rising total, AB=11 vs 10
deck, layers over limit          3 (A/A_N GatPoly, NY/NY_N M1, M2)    1 (A/A_N GatPoly)
NED 1.25 / 12.5 / 125 MHz        13.59 / 12.55 / 18.02%               0.65 / 0.63 / 10.84%
===============================  ===================================  ===================================

The first column comes from ``signoff run`` on the first layout, the second
from ``python3 -m obrail.rails cssal_and2_1`` and ``python3 -m obrail.energy
cssal_and2_1`` on the redrawn one. Two rows still miss. At 125 MHz the energy
follows the previous vector, and the 0.62 fF between the N1 and N3 runs
accounts for most of it: with that capacitor taken out of a copy of the
extracted netlist the bench gives 8.05%. A/A_N still differ in GatPoly
(0.42 against 0.63 um2), because A_N is joined above the strips and A on the
pin row, and A poly any lower would couple to the n-well, which is VPC.

In the XOR the output rails are as close as in the buffer, because the network
strip is a mirror image. Its internal nodes are not: the upper Metal2 level
passes over the source of MN8 and near the VSS rail, so N1_N couples 0.31 fF to
VSS against 0.08 fF for N1, and the NY_N hop shows the same effect. The A_N loop
runs under the VPC contact of the n-well tap and couples 0.40 fF to VPC, against
0.14 fF for the A bar. Both have to be mended before the XOR's rails and NED
rows can pass.

The MUX2 network is a mirror image with no crossing, and every network pair
matches in the deck. Its select pair does not: S is a poly run with one pin on
the centre line, while S_N has a pin on each gate joined on Metal1.
