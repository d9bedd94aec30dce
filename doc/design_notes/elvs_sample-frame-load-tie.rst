.. ------------------------------------------------------------------------
.. elvs_sample-frame-load-tie.rst   load capacitor left floating
.. ------------------------------------------------------------------------

Load capacitor left floating
============================

1 Symptom
---------

After the cell was widened to 100 um, LVS found three cap_cmim where the schematic has
two, with the bottom plate of the lower xr load capacitor on a net of its own.

2 Cause
-------

The Metal5 link between the bottom plates of the two load capacitors was placed from the
cell's width, so it moved 20 um to the right with the new width and touched neither plate.

3 Fix
-----

The link is placed from the load capacitors' own column.
