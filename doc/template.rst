Cell template
=============

Every obrail cell sits on ``obrail_site``, which is one Metal2 pitch wide and
eighteen Metal1 tracks high. A cell is a whole number of sites wide. VSS runs
along the top and bottom edges on Metal1 and is shared with the rows above and
below, so the cell looks the same from either edge and a row can be placed in
either orientation. The power clock VPC and the controls DISCHG, EVAL and CX
run through the row on horizontal Metal2 lines. Cells abut on them, so a row of
one phase needs no routing for its clocks.

NMOS devices sit near the two VSS rails and the PMOS devices in one n-well band
in the middle. The band is tied to VPC inside every cell, so rows of different
phases can be stacked with their wells apart, and no well tap cells are needed.
Each cell also carries its own substrate tap under both VSS rails.

The generators in ``layout/`` read the table below, so it is the only place
where these numbers are stated. A value is in um, measured from the cell's
lower left corner.

=====================  ======  ================================================
Name                   Value   Meaning
=====================  ======  ================================================
site_width             0.48    site width, equal to the Metal2 pitch
site_height            7.56    site height, eighteen Metal1 tracks of 0.42
vss_width              0.44    VSS rail on Metal1, centred on each edge
tap_height             0.30    substrate tap Activ, centred on each edge
tap_psd_height         0.36    pSD over each substrate tap
tap_psd_overhang       0.07    pSD and tap beyond the cell sides
nwell_bottom           2.30    lower edge of the n-well band
nwell_top              5.26    upper edge of the n-well band
phase_width            0.30    width of each phase line
phase_pitch            0.84    pitch of the phase lines
phase_first            2.10    centre of the lowest phase line
=====================  ======  ================================================

The phase lines run in this order, from the bottom up.

=====  ========
Order  Net
=====  ========
1      EVAL
2      DISCHG
3      VPC
4      CX
=====  ========
