.. ------------------------------------------------------------------------
.. elvs_dac_switch-x-trim-coupling.rst   coupling of x to the trim nets
.. ------------------------------------------------------------------------

Coupling of x to the trim nets in the switch cell
=================================================

1 Symptom
---------

The first switch layout that passed DRC and LVS put 7.2 fF of wiring on x, of which 0.9,
1.8 and 1.6 fF to t0, t1 and t2 and 2.5 fF to vss (extracted, capacitance only,
``signoff extract signoff/elvs_dac_array.toml elvs_dac_switch``). A trim net whose bit is
off sits at vcm, so its coupling loads x by an amount that changes with the trim code, and
1.8 fF is close to one trim unit of the array (1.14 x 1.16 um of MIM, about 2.2 fF).

2 Cause
-------

In each trim slice the x and t contacts of the 0.15 um switch went up side by side, 0.37 um
apart, for 6.6 um to the bars under the vss rail, and x left for the top edge on the column
of the middle slice, beside its t column. The x bar ran on Metal3 0.3 um from the vss rail.

3 Fix
-----

t now leaves for the top edge from the larger trim switch, on the far side of the slice, and
the small switch's t contact rises only to a t bar just above the devices. The x contacts
rise 2 um to an x bar on Metal4 above the t bars, and x leaves through a 2 um gap that no t
wire enters. On Metal3 the same bar gave 0.43 to 0.65 fF to t1 and t2 at heights of 14 to
16 um; on Metal4 its height changes little, and the low bar keeps x away from the vss rail.
With the same command x now carries 3.0 fF, of which 0.21, 0.36 and 0.41 fF to t0, t1 and t2
(0.21 fF comes from the switch's own pair of contacts) and 1.6 fF to vss. Node l carries
0.9 fF.
