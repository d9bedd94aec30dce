.. ------------------------------------------------------------------------
.. elvs_sacmp-select-enclosure.rst   select enclosure with one gate contact
.. ------------------------------------------------------------------------

Select enclosure of the gate with one gate contact
==================================================

1 Symptom
---------

The first drawn StrongARM failed DRC with 29 violations of pSD.i (Min. pSD enclosure of PFET
gate 0.30 um) and 27 of pSD.j (Min. pSD space to NFET gate 0.30 um), at every transistor
(``signoff run signoff/elvs_sacmp.toml --only drc,lvs``). LVS failed on the same run for an
unrelated slip of the script, which read the frame's channel lines two values at a time.

2 Cause
-------

Every device is drawn by the kit's generator with its guard ring and a gate contact on one
side only, so that the gate leaves on the side opposite to its source and drain. On the side
without a contact the generator ends the poly 0.18 um past the diffusion and draws the PMOS
select, or the NMOS ring's p+ select, 0.22 um from the gate. With contacts on both sides,
as the sampling cell draws its switches, the rule is met.

3 Fix
-----

The layout script passes gate_extension 0.32 to the generator, which lengthens the poly end
and moves the select and the ring out with it. The next run had no pSD.i or pSD.j violation.
The narrow contacts of the 0.3 um NMOS then failed M1.d, and their Metal1 grows by 0.15 um
away from the gate contact, as in the switch cell.
