.. ------------------------------------------------------------------------
.. elvs_ctrl-cosim-image-path.rst   d_cosim image not found by hand
.. ------------------------------------------------------------------------

d_cosim image path
==================

1 Symptom
---------

With ``sim_args=["$ROOT/build/rtl/elvs_ctrl.vvp"]`` on the d_cosim model, the smoke deck ran by
hand printed ``$root/build/rtl/elvs_ctrl.vvp: Unable to open input file`` and warnings of
mismatched input and output counts (4/0 and 44/0), then finished the transient with every
output at 0 and a zero exit status.

2 Cause
-------

ngspice neither expands environment variables in sim_args nor keeps their case, so the path
reached Icarus as a relative, lower-case name. The same model line works under signoff only
because signoff replaces ``$ROOT`` in the deck text and links the image into the run folder.

3 Fix
-----

The build writes the model line with the absolute path of the image to
build/rtl/elvs_ctrl_logic.spice, and the wrapper includes it as
``$ROOT/build/rtl/elvs_ctrl_logic.spice``. ngspice expands ``$ROOT`` in an include path, so the
deck runs by hand with ROOT set to the project root, and signoff still links the image. A
project root with capitals would be lowered again by hand, so the build warns of one. The smoke
deck prints smoke_errors, which counts wrong codes, pulses and valid width, because a missing
image leaves ngspice running without error.
