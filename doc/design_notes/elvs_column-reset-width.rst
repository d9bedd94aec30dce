.. ------------------------------------------------------------------------
.. elvs_column-reset-width.rst   reset seen by the falling-edge registers
.. ------------------------------------------------------------------------

Reset width in the column
=========================

1 Symptom
---------

In the first column simulation s_xrst, sel_ramp and sa_clk stayed low through the whole run,
so x and xr were never reset, the coarse comparator never saw the ramp, and the SAR returned
0 in both frames.

2 Cause
-------

The testbench released rst_n at the first falling clock edge. Each of these three controls is
the exclusive OR of a rising-edge and a falling-edge register, and the falling-edge register is
reset only by an edge it sees while rst_n is low. In the RTL simulation no edge reached it, so it
stayed unknown, and the bridge drove its output low.

3 Fix
-----

rst_n is held low over at least one whole clock period, two rising edges and one falling edge,
and released in the low phase of the clock. The column testbench does this, and the port table of the
README gives one clock period as the shortest reset.
