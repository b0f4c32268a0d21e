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

NY, NY_N, N1 and N3 each appear twice and are joined by Metal2 runs above the
strips on two levels. MN8 stands on X as in the buffer, and its gate is one
poly with the EVAL device MN11. The two A gates meet under the gap between the
strips, and the two A_N gates join in a wider loop below them. The dummy MN14
takes its gate up to the VSS rail.

Checks run
----------

Both cells pass the kit's KLayout DRC with its full rule set, Magic and Netgen
LVS against the xschem netlists, abutment in every pair and flip, the LEF and
originality checks, and the static-mode logic check, all in ``signoff run``.
The function test passes every input vector on both extracted cells; the
levels it prints are in the CI log.

Balance so far
--------------

The rail-balance deck is not built yet. As a first look, the coupling
capacitances that ``signoff extract`` writes into ``build/extracted/CELL.spice``
were summed per net (device capacitances are not in that sum).

==================  ===========  =============  =========
Cell                Pair         Wiring (fF)    Mismatch
==================  ===========  =============  =========
``cssal_buf_1``     Y / Y_N      2.30 / 2.31    0.6%
``cssal_buf_1``     A / A_N      0.17 / 0.17    0.0%
``cssal_and2_1``    Y / Y_N      2.46 / 2.02    17.5%
``cssal_and2_1``    NY / NY_N    0.80 / 0.90    11.3%
``cssal_and2_1``    A / A_N      0.33 / 0.53    38.4%
``cssal_and2_1``    B / B_N      0.16 / 0.19    14.5%
==================  ===========  =============  =========

The buffer, drawn as a mirror image, is close. The AND2 is not: its EVAL riser
runs beside Y only, its A_N loop is longer than the A bridge, and the Metal2
runs differ in length. The AND2 layout has to be balanced before its rails rows
can pass.
