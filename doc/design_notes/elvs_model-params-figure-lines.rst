.. ------------------------------------------------------------------------
.. elvs_model-params-figure-lines.rst   block parameters garbled in the log
.. ------------------------------------------------------------------------

Figure lines of the block-parameter deck
========================================

1 Symptom
---------

With the DAC weights taken from one AC analysis each, params::collect failed with "measure
dac_w1_t5 missing" although the analysis had run. The log held the line
"dac_w1_tNote: vwrst: dc value used for op instead of transient time=0 value." A first version
of the injection figure failed with "measure sample_inj_v printed twice".

2 Cause
-------

ngspice writes its notes to stderr unbuffered and its echo lines to stdout buffered, and both go
to run.log, so a note can land in the middle of a figure. The reset source carried both a DC
value and a pwl, which gives that note at every operating point. A meas prints its own result
as "name = value", so a meas and an echo of the same name gave the figure twice.

3 Fix
-----

The deck appends every figure to params.out with echo redirection, and params::collect reads
the figures from that file and only the errors from run.log. The reset of the weight testbench
is a DC source in series with a pwl step that is zero at time 0, so no source has both. Every
meas writes a vector of another name, from which the figure is set and printed.
