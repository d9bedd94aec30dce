.. ------------------------------------------------------------------------
.. elvs_dac_switch-narrow-contact-area.rst   Metal1 area of narrow NMOS contacts
.. ------------------------------------------------------------------------

Metal1 area at the contacts of narrow NMOS
==========================================

1 Symptom
---------

The first drawn switch cell failed DRC with 38 violations of M1.d (Min. Metal1 area
0.09 um2), all at the source and drain contacts of the 0.3 um and 0.15 um NMOS: the twelve
inverters, the three small trim switches and the four devices of the l reset stack
(``signoff run signoff/elvs_dac_array.toml --only drc,lvs``). Every other rule passed.

2 Cause
-------

The kit's Magic generator (sg13g2::sg13_lv_nmos_draw) covers a contact with Metal1 0.30 um
wide and 0.05 um taller than the contact. On a finger of 0.3 um, and on the widened contact
rows of a 0.15 um finger, that is 0.30 x 0.21 um, 0.063 um2. The generator does not check the
area rule of the KLayout deck. The 0.6 um PMOS of the inverters, with a taller contact,
passes.

3 Fix
-----

The layout script grows the Metal1 of each contact of an NMOS under 0.5 um by 0.15 um over
the end of the gate, on the side away from the gate contact, to 0.30 x 0.34 um (0.10 um2).
The next run had no M1.d violation, and DRC and LVS both passed.
