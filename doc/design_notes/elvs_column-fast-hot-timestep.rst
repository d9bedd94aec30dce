.. ------------------------------------------------------------------------
.. elvs_column-fast-hot-timestep.rst   column stops at fast_hot, sampling cell drawn
.. ------------------------------------------------------------------------

Column testbench at fast_hot with the sampling cell drawn
=========================================================

1 Symptom
---------

With elvs_sample extracted and elvs_dac_switch still a schematic, the column testbench at
fast_hot stopped with 'timestep too small' in two of its five runs (run02 at 37.80 us and run04
at 49.05 us, `signoff sim signoff/elvsarcolumn.toml column --corner fast_hot`). Both stops fall
in the SAR phase of a frame, near cycle 22 and cycle 26. The same netlist ran through at tt.

2 Cause
-------

Not found. The stops fall where the StrongARM regenerates, as the slow_cold stops of the column
with larger time steps did (design note "Column time step", section 4). ngspice gives no cause
('cause unrecorded'). The extracted cell changes the capacitance on x, xr and s by a few tens of
fF, which moves the time points of every later decision.

3 Fix
-----

No setting was changed. run04 was taken again on its frozen netlist with three settings: gear
integration with reltol 1e-3 ran through in 375 s against 485 s to the stop, while trapezoidal
integration and gear with maxord 2 both stopped. With elvs_dac_switch extracted as well, all
five runs at fast_hot ran through with reltol 1e-4, and every row of the column was met. The
testbench keeps reltol 1e-4, because a looser tolerance has not been run at the other corners
or on the block benches. A stop of this kind makes the run fail, so it cannot pass unseen.
