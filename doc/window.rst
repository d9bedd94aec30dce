.. ------------------------------------------------------------------------
.. window.rst   code error between neighbouring windows
.. ------------------------------------------------------------------------

Window error of the held-charge path
====================================

1 Design of the testbench
-------------------------

A correct conversion gives the same code for the same held input in window k and in
k +- 1, because each window starts on a tap and 128 SAR steps equal one bin. The
testbench ``bench/window.sp`` measures how far the held-charge path departs from that. It
holds elvs_sample, elvs_mux, elvs_dac_switch and elvs_dac_array, with elvs_sacmp as the
load of x and xr. The taps enter through 1 kOhm of rppd each, the input through 10 kOhm of
rppd with 1 pF of column line, and every control through a kit buffer on vdda
(sg13g2_buf_2 for s_xrst, sg13g2_buf_1 for the rest, as in the column). The trim code is 3.

Each conversion is one frame with the column's timing. The path tracks for three clocks,
x, xr and l are released at cycle 2.5, and the hold lasts through the coarse phase in
window 5 with the DAC at code 0. At cycle 19 the multiplexer moves to window k, s moves to
vref0 and the DAC to code 256. The DAC then follows the SAR trajectory of the ideal code
s = floor((vin - tap[k]) / 390.625 uV), one trial a rising edge, and the StrongARM
evaluates at every falling edge from 19.5 to 27.5. The logic is not simulated, so the
trajectory is forced and no decision can go astray.

The residue x - xr is read 1 ns before the first, second and ninth evaluations. The first
two are 128 codes apart, which gives the DAC's own step at x in the same run. The ninth
gives the fractional SAR result::

    s_frac = c_last - (x - xr) / step
    error  = 128 k + s_frac - 192 - (vin - 0.2 V) / LSB

where c_last is the last trial code. The error is the same for every window when the path
is ideal, apart from a common gain and offset that the endpoint fit and the offset frame
remove. window_err_lsb is the largest spread of the error over the windows of one input.

The testbench prints the figures below for every input and window (for example
err_v348_w1_lsb for 0.348 V in window 1).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - window_err_lsb
     - largest difference between windows for one held input (LSB)
   * - err_vN_wK_lsb
     - code error of input N mV in window K against (vin - 0.2 V) / LSB
   * - step_vN_wK_uv
     - DAC step at x per code, from evaluations 1 and 2
   * - res_vN_wK_uv
     - residue x - xr at the last evaluation
   * - vrl_vN_wK_uv, vrh_vN_wK_uv
     - error of vrl and vrh against their taps at the last evaluation
   * - l_vN_wK_v
     - level of node l at the last evaluation

Three corners run side by side on a loaded machine took 226 to 273 s each, about 40 s a
frame.

The residue must be read to a few uV on a node at 0.375 V. At the configuration's reltol of
1e-4, two runs of the same frame differed by 0.25 LSB, while 1e-5 and 1e-6 agreed within
0.001 LSB. The testbench therefore sets reltol to 1e-5 after each reset. The column bench runs at
the configuration's reltol, so its single conversions may move by a similar amount. That
was not measured on the column.

2 Cases
-------

The inputs are 0.348 V (windows 1, 2 and 3) and 0.448 V (windows 3, 4 and 5), 2 mV under a
coarse boundary, so that each runs in its own window and both neighbours. Every input 2 mV
under a boundary uses the same three codes (about 443, 315 and 187), so the other
boundaries differ only in the window. The error depends on the window through the leakage
into vrl and vrh and through tap5, which is vrh in window 1, vrl in window 5 and also the
sampling reference. The sweep of all fifteen boundaries in section 4 found the largest
spreads at these two inputs, so two inputs and six frames stand for all of them.

3 Results
---------

The design study used 0.298 V (windows 0 to 2) and 0.498 V (windows 4 to 6). The table
below gives window_err_lsb and the per-window errors in LSB, from
``signoff sim CONFIG window --corner CORNER`` on the schematic, where CONFIG is
signoff/elvsarcolumn.toml with this testbench added. The array is its schematic with the
bridge of 6.5 x 6.33 um and no wire loads. Before is the circuit with the flat multiplexer
of 20 um TGs, the l reset of 2 um and the StrongARM pair of 12 x 1.5 um, after is the
circuit of section 5.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 11

   * - Corner, circuit
     - 0.298 V, w0
     - 0.298 V, w1
     - 0.298 V, w2
     - 0.498 V, w4
     - 0.498 V, w5
     - 0.498 V, w6
     - window_err_lsb
   * - tt, before
     - 0.094
     - 0.104
     - 0.113
     - 0.129
     - 0.138
     - 0.147
     - 0.019
   * - tt, after
     - 0.013
     - 0.016
     - 0.019
     - 0.022
     - 0.026
     - 0.029
     - 0.006
   * - slow_cold, before
     - 0.069
     - 0.080
     - 0.090
     - 0.115
     - 0.125
     - 0.134
     - 0.021
   * - slow_cold, after
     - 0.002
     - 0.007
     - 0.011
     - 0.025
     - 0.030
     - 0.034
     - 0.009
   * - fast_hot, before
     - 0.115
     - 0.026
     - 0.159
     - 0.175
     - 0.099
     - 0.205
     - 0.133
   * - fast_hot, after
     - 0.067
     - 0.003
     - 0.067
     - 0.074
     - 0.018
     - 0.078
     - 0.065

The testbench as it stands converts 0.348 V and 0.448 V (section 2). It gave the figures
below on the circuit after the changes (same command, schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 14

   * - Corner
     - 0.348 V, w1
     - 0.348 V, w2
     - 0.348 V, w3
     - 0.448 V, w3
     - 0.448 V, w4
     - 0.448 V, w5
     - window_err_lsb
   * - tt
     - 0.015
     - 0.019
     - 0.021
     - 0.020
     - 0.024
     - 0.027
     - 0.006
   * - slow_cold
     - 0.008
     - 0.012
     - 0.017
     - 0.019
     - 0.024
     - 0.029
     - 0.010
   * - fast_hot
     - -0.010
     - 0.073
     - 0.070
     - 0.073
     - 0.081
     - 0.011
     - 0.083

4 All boundaries at fast_hot
----------------------------

Every boundary from 0.25 to 0.95 V was converted once at fast_hot after the changes, with
an input 2 mV under it, in its own window and both neighbours (the testbench with all fifteen
inputs, schematic). The table below gives the errors in LSB and their spread. Windows 1 and
5 read 0.05 to 0.08 LSB lower than the windows beside them, and for one input the other
windows agree within 0.025 LSB. The largest spread is 0.083 LSB, at 0.348 V.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - vin (V)
     - own window k
     - window k - 1
     - window k
     - window k + 1
     - spread
   * - 0.248
     - 0
     - --
     - 0.054
     - 0.002
     - 0.052
   * - 0.298
     - 1
     - 0.067
     - 0.002
     - 0.067
     - 0.065
   * - 0.348
     - 2
     - -0.010
     - 0.073
     - 0.070
     - 0.083
   * - 0.398
     - 3
     - 0.068
     - 0.078
     - 0.078
     - 0.010
   * - 0.448
     - 4
     - 0.073
     - 0.081
     - 0.011
     - 0.069
   * - 0.498
     - 5
     - 0.074
     - 0.018
     - 0.078
     - 0.060
   * - 0.548
     - 6
     - 0.015
     - 0.074
     - 0.079
     - 0.064
   * - 0.598
     - 7
     - 0.062
     - 0.072
     - 0.077
     - 0.015
   * - 0.648
     - 8
     - 0.055
     - 0.068
     - 0.067
     - 0.013
   * - 0.698
     - 9
     - 0.051
     - 0.060
     - 0.070
     - 0.019
   * - 0.748
     - 10
     - 0.046
     - 0.066
     - 0.069
     - 0.023
   * - 0.798
     - 11
     - 0.056
     - 0.070
     - 0.069
     - 0.014
   * - 0.848
     - 12
     - 0.063
     - 0.072
     - 0.069
     - 0.010
   * - 0.898
     - 13
     - 0.069
     - 0.075
     - 0.076
     - 0.007
   * - 0.948
     - 14
     - 0.075
     - 0.082
     - 0.083
     - 0.009

5 Cause and changes
-------------------

At fast_hot the off switches of the multiplexer leak into vrl and vrh, and that current
shifts the selected taps through the tap bus. Node tap5 is also vref0 and is vrl while the
input is sampled, so windows 1 and 5, where tap5 carries the same current again, read lower
than their neighbours. The design note on the multiplexer's leakage gives the analysis. The
multiplexer was resized tap by tap, which cut the leakage into vrl and vrh to about a third
and brought its worst on-resistance from 4.96 to 2.44 kOhm at slow_cold.

The l reset leaked about 250 pA in window 0 at fast_hot, and its drift reached x through
the bridge. It is now a stack of four minimum devices (design note on the l reset). The
StrongARM's input pair went from 12 x 1.5 um to 6 x 2 um, because its gate current held x
over its leakage budget when x sat above vcm (design note on the pair width).

The droop bench at fast_hot gives the leakage of the three held nodes below, from
``signoff sim signoff/elvsarcolumn.toml droop --corner fast_hot`` (schematic). Window 0
holds x 73 mV under vcm and window 6 holds it 73 mV over, both for 8.4 us. The budget is
10 pA on x and on l.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Circuit
     - leak_x_pa
     - leak_xr_pa
     - leak_l_pa
     - droop_lsb
   * - before, window 0
     - 19.2
     - 11.4
     - 225
     - 0.32
   * - after, window 0
     - 8.5
     - 5.9
     - 6.7
     - 0.15
   * - after, window 6
     - 7.8
     - 4.1
     - 6.4
     - 0.04
   * - drawn, window 0
     - 7.0
     - 5.8
     - 1.6
     - 0.14
   * - drawn, window 6
     - 8.1
     - 4.0
     - 11.1
     - 0.04

The droop figure is the difference of the x and xr drifts, referred to the input. Before
the changes the bench held window 0 alone, and leak_l_pa is read from the same run's drift
of l over 1.1 pF. The rows marked drawn come from the same command run after elvs_dac_switch
and elvs_sample were drawn, with their extracted layouts and the extracted array. In window 6
the leakage of l is 11.1 pA, over its budget of 10 pA, while the droop stays at 0.04 LSB
(design note on the l junction leakage).

6 Column at fast_hot
--------------------

The whole column was converted once at fast_hot after the changes, with
``ELVS_WORKERS=3 signoff sim signoff/elvsarcolumn.toml column --corner fast_hot`` (schematic).
The codes rise with the input, the offset frame read 447 against an ideal 448, and the rows
gave a static error of 0.359 LSB, a ramp shift of 1 LSB and 3.38 uW. The codes are below.

.. list-table::
   :header-rows: 1
   :widths: 16 7 7 7 7 7 7 7 7 7 7 7 7

   * - vin (V)
     - 0.205
     - 0.298
     - 0.365
     - 0.431
     - 0.487
     - 0.553
     - 0.627
     - 0.685
     - 0.747
     - 0.833
     - 0.901
     - 0.995
   * - code
     - 12
     - 250
     - 422
     - 591
     - 734
     - 903
     - 1093
     - 1241
     - 1400
     - 1620
     - 1794
     - 2035

With the ramp 40 mV high the input 0.298 V moved to window 0 and read 249. The other
shifted codes equalled their unshifted ones. Any window error, even one of 0.07 LSB,
changes a code by one when the input's fractional code lies that close to a decision
level, and the column runs at the configuration's reltol of 1e-4, at which this testbench
saw single residues move by up to 0.25 LSB. The ramp-shift row therefore stays at 1 LSB.

7 On the extracted array
------------------------

The window testbench was run again with elvs_dac_array extracted, as every column bench now
simulates it (``signoff sim signoff/elvsarcolumn.toml window --corner CORNER``). The first
placement of the array gave an own-window dip of 0.21 LSB at tt and 0.22 LSB at fast_hot,
because bit 7 was 0.19 LSB light (design note on the MSB placement of the array). With the
placement that balances each bit's coupling to x the figures are those below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Array
     - tt
     - slow_cold
     - fast_hot
   * - first placement, extracted
     - 0.208
     - not run
     - 0.224
   * - balanced placement, extracted
     - 0.015
     - stopped
     - 0.097
   * - balanced placement, drawn switch and sampling cell, step limit
     - 0.033
     - 0.027
     - 0.105

At slow_cold with only the array extracted the testbench stopped with 'timestep too small'
on node vin in one of its six frames, at the evaluating edge of cycle 23.5. It stopped so
with a largest step of 50 ns and of 25 ns, and with 100 Newton iterations a step in place of
ten. The same testbench ran at ss_passives_bcs (ss MOS, 1.08 V, -40 C, bcs resistors and
capacitors) on the same array and gave 0.014 LSB (crossings record).

The testbench now carries the column's step limit while the StrongARM evaluates (design note
"Window testbench at slow_cold"). The last row of the table is on the netlist of commit 9172bc1, where elvs_dac_array,
elvs_dac_switch and elvs_sample are all extracted. The tt and fast_hot figures come from
``signoff sim signoff/elvsarcolumn.toml window --corner CORNER -j 1`` with the step limit. At
slow_cold the same command on commit 6b20ca3 went through all six frames and gave 0.0268 LSB,
as the run by hand with signoff's slow_cold header and netlist had. On that netlist the testbench without the
step limit no longer stops at slow_cold either: it gave 0.0270 LSB against 0.0268 LSB with
it, and no window's error moved by more than 0.0002 LSB.
The same testbench without the step limit, run by hand with signoff's headers at tt and
fast_hot on that netlist, gave 0.0333 and 0.1049 LSB against 0.0331 and 0.1049 LSB with it,
and no window's error moved by more than 0.0012 LSB, so the limit changes no figure.
