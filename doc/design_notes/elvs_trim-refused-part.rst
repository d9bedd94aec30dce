.. ------------------------------------------------------------------------
.. elvs_trim-refused-part.rst   trim bench on a part the procedure refuses
.. ------------------------------------------------------------------------

Trim bench on a refused part
============================

1 Symptom
---------

In the clean-clone CI run of the commit that first drew elvs_dac_switch and elvs_sample, the
planted half-bridge fault was not counted as caught. Nine samples of the trim row gave 4.3 to
7.6 LSB, but in sample 2 the procedure refused the part ('mean code 955.880 at the planned
inputs would move them by -12.0 LSB, more than 12'), the trim bench exited 1, and the sign-off
read the row as an error rather than a failure.

2 Cause
-------

The bench treated every exit of the procedure other than 0 as a failure of the bench. A
refusal for a converter far off its transfer is a result of the tester, not a fault of the
readings.

3 Fix
-----

The three refusals that a far-off converter causes (inputs outside the range, codes at the
planned inputs less than 4 apart, too large a shift) now make the procedure exit with status 3,
and the trim bench reads that status as a refused part.
The bench prints trim_refused = 1 and counts the part with the largest step error of its eight
codes, because a refused part leaves the tester untrimmed. Such a sample can never meet the
row. Any other message of the procedure still fails the bench. On the half-bridge copy, samples
1 and 2 then gave 4.36 and 8.03 LSB (`signoff sim signoff/elvsarcolumn.toml trim --corner tt
--samples 2`).
