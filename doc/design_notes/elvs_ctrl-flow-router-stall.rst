.. ------------------------------------------------------------------------
.. elvs_ctrl-flow-router-stall.rst   detailed router stalls on a dense core
.. ------------------------------------------------------------------------

Flow router stall
=================

1 Symptom
---------

With a core utilisation of 40 % the stock ihp-sg13g2 flow left one Metal3 spacing violation
between a clock net and a VDD via after all 20 iterations of the detailed router, so
router_violations read 1.

2 Cause
-------

The clock buffers sit beside the power straps in the small core, and the router found no
track that kept the clock wire clear of the strap's via.

3 Fix
-----

The flow script sets CORE_UTILIZATION to 30, which routes clean in the first iterations.
Three other traps of the stock platform were met on the way:

- The platform reads the clock period from the SDC file with sed, so the file gives
  312.5 ns as a literal and not as an expression.
- 5_route_drc.rpt is empty when the route is clean. The violation count is read from the
  router's "Number of violations" lines in the route log instead, and a log without one
  fails.
- A larger die lifts the clock power, because the flow then builds the tree from larger
  buffers. The utilisation was not lowered further for that reason.
