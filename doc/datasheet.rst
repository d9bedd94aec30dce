.. ------------------------------------------------------------------------
.. datasheet.rst   elvsarcolumn column ADC datasheet
.. ------------------------------------------------------------------------

elvsarcolumn datasheet
======================

1 Description
-------------

elvsarcolumn is an 11-bit ADC hard macro for one pixel column of an image sensor, on IHP SG13G2
with sg13_lv MOS, cap_cmim and rppd. It converts 0.2 to 1.0 V from a 10 kOhm source follower
at 100 kS/s with a 3.2 MHz clock. A single-slope stage on a shared ramp finds one of 16 bins of
50 mV. The bin selects a 200 mV window of the shared tap bus, which a 9-bit split-capacitor SAR
resolves. The logic combines the bin k and the SAR result s (0 to 511) into the code below.

.. code-block:: text

    code = clamp(128 k + s - 192 - offset, 0, 2047)

The window reaches 75 mV past each side of its bin, so a coarse decision that is off by up to
50 mV gives the same code, and the code rises monotonically with the input. One LSB is
0.8 V / 2048 = 390.625 uV. The first frame after reset converts the reference vref0 and gives
the offset that is subtracted from every later code. The bridge capacitor of the DAC is
trimmed through three pins by a procedure on the production tester.

The macro contains the cells below. Each leaf cell is an xschem schematic that is also drawn
and extracted, and the six leaf cells abut into elvs_core. The conversion control is one
SystemVerilog block.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Cell
     - Function
   * - elvs_sample
     - CMOS sampling switch on a cap_cmim sampling capacitor of 32 DAC units, with a replica
       reset node xr as the comparator reference
   * - elvs_sscmp
     - auto-zeroed long-channel inverter comparator for the ramp, with its offset-storage
       capacitor
   * - elvs_mux
     - two 16:1 transmission-gate trees that place vrl and vrh on tap k and tap k + 4
   * - elvs_dac_array
     - 5-bit/4-bit split array of cap_cmim units with its bridge and three trim units
   * - elvs_dac_switch
     - bottom-plate switches of the array and the trim switches
   * - elvs_sacmp
     - PMOS-input StrongARM comparator with an SR latch
   * - elvs_core
     - the six leaf cells abutted, with no wire between them
   * - elvs_ctrl
     - conversion control with the coarse counter, the SAR register and the correction,
       synthesised to sg13g2_stdcell

2 Pins
------

The macro has the pins below. vdda supplies the analog cells and the buffers of their control
lines, vddd supplies the logic and the comparator output buffers, and vss is common.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Pin
     - Dir.
     - Function
   * - vin
     - in
     - pixel column, 0.2 to 1.0 V, from a source follower of 10 kOhm
   * - ramp
     - in
     - shared single-slope ramp, 0.2 V at cycle 3 rising to 1.0 V at cycle 19
   * - tap0 .. tap19
     - in
     - shared tap bus, tap i at 0.125 + 0.05 i V
   * - clk
     - in
     - 3.2 MHz clock
   * - rst_n
     - in
     - reset, active low, held for at least one clock period and released in the low phase
       of clk (the ramp generator of the bank shares it)
   * - trim0 .. trim2
     - in
     - bridge trim code, nominally 3
   * - code0 .. code10
     - out
     - corrected code, loaded at cycle 29
   * - valid
     - out
     - high for one clock with each code, low in the offset frame
   * - vdda, vddd, vss
     - supply
     - 1.08 to 1.32 V

3 Frame timing
--------------

A frame is 32 clocks of 312.5 ns, which gives 100 kS/s at 3.2 MHz. Cycle c runs from rising
edge c to rising edge c + 1, and cycle 0 starts at the first rising edge after rst_n is
released. The phases of a frame are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Cycles
     - Phase
     - Action
   * - 0 to 2
     - track
     - Node s follows vin, and x, xr and l sit at vcm (tap5) with the DAC bottom plates on
       tap5. The inverter comparator is auto-zeroed on vin. At the end the resets of x, xr
       and l open first (bottom-plate sampling), then the sampling switch, then the
       auto-zero, and the offset-storage capacitor moves to the ramp.
   * - 3 to 18
     - coarse
     - The ramp rises 50 mV a clock from 0.20 to 1.00 V. The comparator is sampled at the 15
       rising edges with the ramp at 0.25 to 0.95 V, and k counts the edges before the first
       trip.
   * - 19
     - window
     - The multiplexer moves to tap k and tap k + 4. Node s moves to vref0 and the DAC to
       midcode on the same edge, so x moves by the residue only.
   * - 20 to 28
     - SAR
     - The DAC is updated on each rising edge and the StrongARM fires on the following
       falling edge, after 156 ns of settling. The bit is taken on the next rising edge.
   * - 29
     - correct
     - The code register is loaded and valid is asserted for one clock.
   * - 30, 31
     - idle
     - The comparators are off until the next track phase.

The first frame after every reset is the offset frame. It holds s on vref0 in place of vin and
forces k to 3, where the ideal code is 448. The logic stores offset = code - 448 and subtracts
it from the codes of the frames that follow. In that frame valid stays low and the code pins
show the uncorrected code, which the trim procedure reads.

4 Electrical characteristics
----------------------------

4.1 Conditions
~~~~~~~~~~~~~~

Every row holds over the conditions below, after trim.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - supply, vdda and vddd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 125 C
   * - input range
     - 0.2 to 1.0 V, source impedance 10 kOhm
   * - clock, sample rate
     - 3.2 MHz, 100 kS/s
   * - resolution, LSB
     - 11 bits, 390.625 uV

The rows are judged at the three corners below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - Corner
     - Process
     - Supply
     - Temp.
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs

4.2 Rows
~~~~~~~~

The rows measure the quantities below. The 12 static inputs are 0.205, 0.298, 0.365, 0.431,
0.487, 0.553, 0.627, 0.685, 0.747, 0.833, 0.901 and 0.995 V. The boundary inputs are 0.298,
0.553, 0.747 and 0.901 V, each within 5 mV of a coarse boundary, and the endpoint fit is the
line through the first and the last static code.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Row
     - Quantity
   * - static_error_tt
     - largest code error on the 12 static inputs after endpoint fit, transistor column, tt
   * - static_error
     - the same at every corner
   * - coarse_redundancy
     - largest code change of the four boundary inputs with the ramp shifted by +40 mV and by
       -40 mV
   * - power, power_stretch
     - vdda power at 100 kS/s, averaged over whole frames, tt
   * - model_agreement
     - largest difference between the real-number model and the transistor column on the 12
       static codes
   * - noise, noise_stretch
     - input-referred noise, estimated from .noise of the comparators plus the sampling kT/C
   * - strongarm_noise
     - input-referred noise of elvs_sacmp at its own inputs
   * - az_startup
     - distance of the inverter comparator input from its settled trip point at the end of
       auto-zero, worst of starts from either rail
   * - az_stability
     - phase margin of the auto-zero loop
   * - dnl
     - largest DNL magnitude from the transition levels, 10 mismatch samples at every corner,
       real-number model
   * - missing_codes
     - codes never produced from 0.19 to 1.01 V, 10 mismatch samples at every corner, model
   * - trim
     - step error at the sub-DAC boundary with the trim code that the procedure picks from
       model codes, 10 mismatch samples, tt
   * - logic_bench
     - failures of the self-checking bench of elvs_ctrl around the model
   * - logic_reset
     - outputs still unknown after reset, elvs_ctrl in Icarus
   * - flow_violations, flow_setup, flow_hold
     - routed elvs_ctrl at the slow and fast Liberty corners with a 5 % derate
   * - array_trim
     - extracted elvs_dac_array alone, smallest step error over the eight trim codes, 10
       mismatch samples, tt
   * - dac_boundary_step
     - the project's own row: step error at the sub-DAC boundary at trim code 3, the column's
       code, on the extracted array, switches and sampling cell, every corner

4.3 Results
~~~~~~~~~~~

The table is written by doc/rows.tcl from the reports of the sign-off runs. Its source column
gives the netlist label that signoff writes beside each figure, then what the bench simulates.
"configured" is each cell as the configuration gives it, which for all six leaf cells is the
extracted layout. In every column bench the six leaf cells are their extracted layouts, joined
by the netlist of elvs_core, whose LVS on the abutted layout holds the links between them. The
feed-throughs are extracted with the cells that they cross. signoff labels the StrongARM and
inverter comparator benches "schematic". Into those two benches signoff itself brings kit
buffers, which its notes give as simulated from the SPICE netlist with no layout extracted, and
the comparator in each of them is its extracted layout. ngspice devices are silent in
transient, so the noise rows are estimates and not simulated noise. Stretch rows are printed
and gate nothing.

.. include:: rows.rst

Every row of the table was met in that run. Its SIGNOFF OPEN comes from one planted fault
listed in section 8. The planted half-bridge fault of the array is caught by the row
dac_boundary_step, a transient of a few seconds a corner, in place of the ten-sample trim row.
The Cs fault planted in the schematic of elvs_sample alone no longer moves the noise row,
because the column simulates the drawn cell. LVS of the array configuration catches the same
patch, and the Cs fault drawn into the layout and the schematic together is caught by the
noise row.

4.4 Curves
~~~~~~~~~~

.. figure:: plots/transfer.png
   :width: 640

   Transfer curve against the ideal line. Real-number model at tt in mismatch sample 1 with
   noise off, trim code 3 as picked by the procedure, every input of the transition-level
   measurement from 0.19 to 1.01 V (model bench of ``signoff run signoff/elvsarcolumn.toml``
   in the clean-clone CI run of section 4.3, block parameters from the six extracted leaf
   cells).

.. figure:: plots/linearity.png
   :width: 640

   DNL and INL against code from the same run (model). The dashed lines mark the DNL limit
   of 0.9 LSB. DNL is taken from the transition levels, each placed within 1/64 LSB by
   bisection, and INL is the error of each code's lower transition against
   0.2 V + (k - 1/2) LSB after an endpoint fit through codes 1 and 2046.

5 Trim procedure
----------------

5.1 Tester steps
~~~~~~~~~~~~~~~~

The bridge trim code is chosen on the production tester by python3 trim/elvs_trim.py, which
reads a file of logged readings. The tester must:

1. Assert rst_n for at least one clock period and release it in the low phase of clk, with
   trim0 .. trim2 at the start code (3 by default). Read the code pins in the first frame,
   which is the offset frame (valid low). Repeat this for N resets (16 by default) and log
   each code as an offset line.
2. Run ``python3 trim/elvs_trim.py inputs FILE --resets N``. It averages the offset codes,
   rounds the mean with halves up, and prints the two planned inputs input_low_v and
   input_high_v. These lie 4 LSB below and 4 LSB above the sub-DAC boundary in window 7 (SAR
   result 240, ideal code 944), shifted by the measured offset.
3. Reset once more at the start code and convert M frames (1024 by default) at each planned
   input. Log every code as a convert line.
4. Run ``python3 trim/elvs_trim.py place FILE --resets N --frames M``. It moves both inputs
   by the same amount, so that the mean of the two averaged codes sits on the step into the
   boundary code, and prints the placed inputs. This takes out the converter's own gain and
   offset error at the boundary, about 3 LSB in the model. A move of more than 12 LSB, or
   codes at the planned inputs less than 4 apart, is refused.
5. For each trim code 0 to 7, drive trim0 .. trim2 with the code, reset, and convert M frames
   at each placed input. Log every code as a convert line with the input as printed.
6. Run ``python3 trim/elvs_trim.py pick FILE --resets N --frames M`` with the same N and M. It
   averages the M codes at each placed input, takes the difference of the two averages for
   each trim code, and picks the code whose difference is nearest the input spacing of 8 LSB.
   A tie goes to the lower code.
7. Hold trim0 .. trim2 at the picked code in operation.

A trim step moves the boundary step by about 0.5 LSB but the code difference by only about
0.27, because it also scales the LSB codes on both sides of the boundary. With 0.76 LSB rms of
noise a reading, 1024 frames an input leave 0.05 LSB rms on a difference. At 1024 frames the
tester spends about 0.2 s a column on the sweep at 100 kS/s, and the columns of a bank are
trimmed together.

5.2 Readings file
~~~~~~~~~~~~~~~~~

The readings file holds one reading a line, in the two forms below. Fields are separated by
blanks, keywords may be in either case, a # starts a comment and blank lines are skipped.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Line
     - Rule
   * - ``offset CODE VALID``
     - one offset frame. CODE is 0 to 2047 and VALID must be 0.
   * - ``convert TRIM VOLTS CODE VALID``
     - one conversion at trim code TRIM (0 to 7) and input VOLTS. CODE is 0 to 2047 and
       VALID must be 1. VOLTS must match a printed input within 1 uV.

The procedure takes the first N offset lines, and for each trim code and input the first M
convert lines in file order. The readings at the start code come first at the planned inputs
and then, in the sweep, at the placed ones. The commands print the lines below on success and exit with
status 0.

.. list-table::
   :header-rows: 1
   :widths: 12 36 52

   * - Command
     - Line
     - Meaning
   * - inputs
     - ``input_low_v = VOLTS``
     - lower input, 4 LSB below the boundary
   * - inputs
     - ``input_high_v = VOLTS``
     - upper input, 4 LSB above the boundary
   * - inputs
     - ``offset_code_mean = CODE``
     - mean offset-frame code
   * - place
     - ``input_low_v = VOLTS``
     - lower placed input
   * - place
     - ``input_high_v = VOLTS``
     - upper placed input
   * - pick
     - ``trim_code = CODE``
     - the picked trim code
   * - pick
     - ``difference_codeK = LSB``
     - averaged code difference at trim code K, for K from 0 to 7

5.3 Refusals
~~~~~~~~~~~~

On any fault the procedure prints one line that starts with ``elvs_trim:`` on standard error
and picks no code. It exits with status 3 when the readings are sound but the converter is too
far off its transfer to be trimmed (the message then starts with ``elvs_trim: part refused:``),
so the tester rejects the part, and with status 1 on every other fault. The faults are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Cause
   * - ``cannot read FILE: REASON``
     - the readings file cannot be opened
   * - ``line L: cannot parse 'TEXT'``
     - an unknown keyword or a wrong number of fields
   * - ``line L: code 'X' is not an integer``, ``valid 'X'``, ``trim code 'X'``
     - a field that is not an integer
   * - ``line L: volts 'X' is not a number``
     - an input that is not a finite number
   * - ``line L: valid V is neither 0 nor 1``
     - a garbled valid field
   * - ``line L: code C outside 0..2047``
     - a code out of range
   * - ``line L: valid is high in an offset frame``, ``valid is low in a convert frame``
     - a frame logged in the wrong place, usually a missed reset
   * - ``line L: trim code T outside 0..7``
     - a trim code out of range
   * - ``too few offset readings, the file holds K``
     - fewer than N offset lines
   * - ``offset frame code X puts the inputs at LOW .. HIGH V, outside the input range``
     - an offset so large that an input leaves 0.2 to 1.0 V
   * - ``no convert readings for trim code T``
     - a trim code that was not converted
   * - ``trim code T at V V: too few convert readings ...``
     - fewer than M readings at an input, or inputs other than the printed ones
   * - ``codes A and B at the planned inputs lie less than 4 apart``
     - planned inputs swapped, or codes not read at the printed inputs
   * - ``mean code M at the planned inputs would move them by X LSB, more than 12``
     - a converter far off the ideal transfer, or a wrong offset reading
   * - ``resets and frames must be at least 1``
     - a count of zero or less
   * - ``start trim code T outside 0..7``
     - a start code out of range

5.4 Boundary step
~~~~~~~~~~~~~~~~~

The trim bench feeds the procedure codes from the real-number model with its noise on, and
takes the boundary step of each trim code from the DAC weights that block simulations print.
A part that the procedure refuses for its transfer (inputs outside the input range, codes at
the planned inputs less than 4 apart, or a move of more than 12 LSB) counts with the largest
step error of its eight codes, because it leaves the tester untrimmed. The DAC weights come
from AC analyses at the operating point, and at tt without mismatch they read the step at trim
code 3 about 0.024 LSB below the extracted array's own transient step (0.949 against 0.973
LSB, both in the record elvs_dac_array, section 5). The curve below is the result at tt in
mismatch sample 1.

.. figure:: plots/trim_step.png
   :width: 640

   Boundary step against trim code (trim bench of ``signoff run signoff/elvsarcolumn.toml``
   in the clean-clone CI run of section 4.3, tt, mismatch sample 1, DAC weights from block
   simulations of the extracted array, switches and sampling cell, trim code picked from model
   codes). The shaded band is the trim limit of 0.5 LSB about 1 LSB. The procedure picked
   code 3, whose step is 0.981 LSB.

6 Layout
--------

The six leaf cells are drawn in Magic, each by its own script in layout/ from the kit's device
generators, to one common width of 100 um. They stand from the pixel side down as
elvs_sscmp, elvs_sacmp, elvs_sample, elvs_dac_array, elvs_dac_switch and elvs_mux, with their
ports at fixed places on their upper and lower edges, so that they abut into elvs_core with
no wire between them. x leaves elvs_sample down to the array on TopMetal2 and up to the
StrongARM on TopMetal1, beside xr, and l crosses only the abutment between the array and its
switches. The control lines and comparator outputs run in a channel of Metal2 lines along the
right edge, with vss and vdda on its outer lines, and the tap bus crosses elvs_mux as 20
horizontal Metal3 lines between vss shields. A net that passes a cell is a port of that
cell's schematic and is extracted with it.

The column instantiates elvs_core, so the netlist that every column bench simulates around the
six extracted leaves is the one that the LVS of the assembled layout compares. The cells are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Cell
     - Size (um)
     - Arrangement
   * - elvs_sscmp
     - 100.0 x 12.9
     - auto-zero switch, Cos and divider beside the inverter's input, which is short and
       guarded by vss
   * - elvs_sacmp
     - 100.0 x 91.2
     - mirror-symmetric about x = 50 um, the input pair as dummy, A, B, B, A, dummy in one row,
       latch pairs, resets and integration capacitors mirrored pairwise, inputs from x = 35 and
       65 um on mirrored paths
   * - elvs_sample
     - 100.0 x 94.0
     - Cs as 4 x 8 DAC units on the 10 um pitch, the two xr capacitors beside it, the switches
       in a strip above a band that takes its controls from the channel
   * - elvs_dac_array
     - 100.0 x 80.0
     - 10 x 8 sites of 10 um. The 31 MSB units are placed in pairs point-symmetric about the
       centre, the 16 units on l form one block at the centre, a ring of dummy units on vss
       surrounds the array, and every unit's margin is covered alike by the top-plate straps
       (elvs_dac_array, sections 1 to 3)
   * - elvs_dac_switch
     - 100.0 x 25.6
     - one slice a bit in a row, NMOS above and PMOS below a channel that holds the vcm, vrh
       and vrl rails, and a band on top that brings t0 .. t2, x and l to the array's ports
   * - elvs_mux
     - 100.0 x 36.3
     - the TGs along the tap bus, NMOS below and PMOS above it, vrl and vrh up on Metal4
   * - elvs_core
     - 100.0 x 340.0
     - the six leaves abutted, placed by a script that adds only their port labels

.. figure:: plots/elvs_core_layout.png
   :width: 240

   elvs_core as written by ``make layout``, rendered from its GDS with KLayout. Metal2 to
   TopMetal2 and the MIM layer are shown.

.. figure:: plots/elvs_dac_array_layout.png
   :width: 640

   elvs_dac_array, rendered the same way. Metal3 to TopMetal2 and the MIM layer are shown.

.. figure:: plots/elvs_sacmp_layout.png
   :width: 640

   elvs_sacmp, rendered the same way. Active, poly, Metal1 to Metal4 and TopMetal1 are shown.

The checks and figures of the drawn cells are listed below.

.. include:: array_checks.rst

The own configuration of every drawn cell is summed up below.

.. include:: cell_checks.rst

7 Logic
-------

elvs_ctrl is synthesised to sg13g2_stdcell and placed and routed by the kit's stock OpenROAD
flow through flow/elvs_ctrl.tcl. The clock period is 312.5 ns, and the timing is checked at
the slow and fast Liberty corners with a derate of 5 % early and late. The comparator input
sa_high is constrained from the falling edge with 100 ns of budget, and the asynchronous
ss_trip only needs a 5 ns bound to its first flip-flop. The flow results are listed below.

.. include:: flow.rst

8 Open items
------------

The items below were open in the pending list of the sign-off when the tables were written.
No release is made while a row is open. Correlated double sampling in the counter is not
built.

.. include:: pending.rst
