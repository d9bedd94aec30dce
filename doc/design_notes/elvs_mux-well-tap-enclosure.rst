.. ------------------------------------------------------------------------
.. elvs_mux-well-tap-enclosure.rst   n-well around the end of the well tap
.. ------------------------------------------------------------------------

N-well enclosure at the end of the well tap
===========================================

1 Symptom
---------

The first drawn multiplexer passed LVS and its on-resistance row, and failed DRC with one
violation of NW.e (Min. NWell enclosure of NWell tie in N+Activ = 0.24 um) at x = 0.265 um on
the well tap under the PMOS row (``signoff run signoff/elvs_mux.toml``).

2 Cause
-------

The tap row started its contacts at x = 0.4 um, as in the switch cell, so its N+ diffusion
began at 0.33 um. The n-well of the PMOS row starts at 0.2 um, 0.2 um in from the cell's
edge so that it stays inside the frame, which left 0.13 um of enclosure at the tap's left end.

3 Fix
-----

Both tap rows start their contacts at x = 0.6 um, which leaves 0.33 um of n-well around the
tap's end. The next run passed DRC with no violation, and LVS and the row were unchanged.
