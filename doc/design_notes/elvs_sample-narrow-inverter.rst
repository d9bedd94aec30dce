.. ------------------------------------------------------------------------
.. elvs_sample-narrow-inverter.rst   kit generator at 0.3 um width
.. ------------------------------------------------------------------------

Narrow inverter NMOS from the kit generator
===========================================

1 Symptom
---------

Besides a few errors in its hand-drawn wires, the first drawing of elvs_sample failed DRC in the
inverter that makes s_trkb. Its 0.3 um NMOS, drawn by sg13g2::sg13_lv_nmos_draw with the
defaults, gave M1.b, M2.b and V1.b spacing errors between its gate contact and its drain, and
M1.d and M2.d area errors on its contacts (`signoff run signoff/elvs_dac_array.toml --only
drc,lvs`). The 4 um and 5 um switches beside it passed.

2 Cause
-------

The generator places the gate contact 0.22 um beyond the channel whatever the width, and keeps a
minimum Metal1 height on the source and drain contacts. At 0.3 um the gate Metal1 ends 0.16 um
from the drain Metal1, against 0.18 um in M1.b, and the Via1 pads stacked on both come closer
still. The generator moves its contacts out only below 0.16 um of width, and leaves narrow
devices with vias to be contacted by hand.

3 Fix
-----

Both inverter devices are drawn without guard ring, top gate contact or vias (guard 0, topc 0,
viasrc, viadrn and viagate 0), and the NMOS gate contact is moved out by 0.03 um
(gate_to_polycont 0.25). Their Metal1 leaves the devices sideways to one Via1 per net beside
them. The inverter PMOS shares the n-well and the tie ring of the track PMOS, and the NMOS is
tied by the rings of the switches next to it, about 9 um away. Without a top gate contact the
generator centres the cell's outline rather than the diffusion, so the two cells are placed 0.11
and 0.095 um low to bring the drains onto one line. The cell then passed DRC and LVS.
