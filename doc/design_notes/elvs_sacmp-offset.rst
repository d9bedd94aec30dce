elvs_sacmp: offset with the latch
=================================

1 Symptom
---------

The first cut's offset, estimated from the kit's Pelgrom figures, was about
1.7 mV sigma with the latch, above the 1.2 mV budget. The pair of 8 um2 alone
gave 1.1 mV.

2 Cause
-------

The kit's threshold mismatch is 2.2 mV um per PMOS and 3.9 mV um per NMOS, so
a pair of 8 um2 has 1.1 mV sigma of threshold difference. The cross-coupled
devices of 0.5 um2 add 4.4 mV (PMOS) and 7.8 mV (NMOS) at their gates, which
the low integration gain of the first cut passed to the input.

3 Fix
-----

The pair is 18 um2 (0.73 mV of threshold difference, 0.59 mV at the input,
because a threshold shift moves the balance by 0.8 of itself), and the
cross-coupled devices are 2 um x 1 um. The higher gm/Id and the larger
integration capacitance raise the gain ahead of the latch. The bench now
simulates each pair's sensitivity by a threshold shift of 5 mV and a bisection
of 12 steps, and prints offset_sigma_mv, 0.61 mV at slow_cold, 0.64 mV at tt and 0.74 mV at
fast_hot (schematic, runs sacmp at each corner). Capacitor and mobility mismatch are left out, because they add
well under 0.1 mV.

4 Search from the operating point
---------------------------------

Each step of the search is a new transient from the operating point, which
leaves the NOR latch metastable at half the supply. At fast_hot the first
decision after it did not depend monotonically on the input, and the search
for the drain reset pair ended 3 mV away (an estimate of 16.8 mV sigma). Each
step now runs two clock cycles and reads the second decision, and the latch
starts from outp low (.ic). With a time step of 1 ns the first decision of
some runs stopped with 'timestep too small' in the clock buffer, so the search
runs at 0.2 ns. The bench then takes about 5.5 minutes a corner.
