.. ------------------------------------------------------------------------
.. elvs_dac_array.rst   drawn split-capacitor array
.. ------------------------------------------------------------------------

elvs_dac_array
==============

1 Design
--------

elvs_dac_array is the drawn core of the split-capacitor DAC: 31 MSB units on node x, 16 LSB
units on node l (eight, four, two and one on p3 .. p0 and the termination on vrl), the bridge
from l to x and seven trim units from l to t0 .. t2. Every unit is a cap_cmim from the kit's
Magic generator, and the script `layout/elvs_dac_array.tcl` places them on a 10 um grid with
straight wires only. `make layout` writes `build/layout/elvs_dac_array.gds`.

The grid has 10 columns and 8 rows of sites. The active units fill rows 1 to 6 and columns 1 to
8, and a ring of dummy units on vss fills the outer sites, so that every active unit has the
same neighbours. The units on l form one block of 4 x 4 sites at the centre, and the MSB units
fill the 32 sites around it. Each bit is placed in pairs that are point-symmetric about the
centre of the active grid, so a linear gradient in either direction cancels in every bit but
p4. Its single unit sits 25.5 um from the centre, on the site that mirrors the bridge's, so a
gradient moves p4 alone, by its own unit's share. The top-plate straps cover every active
unit's bottom plate alike, 2.4 um2 of its margin (two strap crossings of 2.0 x 0.6 um), so the
strap coupling from x or l to a unit's bottom plate is the same for every unit. Where a vss
guard cuts a strap short, a stub over the unit's upper or lower margin makes up the second
crossing, and the riser of l runs in the channel between columns 4 and 5 rather than over the
units of column 4. The sites are assigned as below (row 6 at the top, d a
dummy, B the bridge, T the trim units).

.. code-block:: text

    row 7   d   d   d   d   d   d   d   d   d   d
    row 6   d   p8  p7  p8  p7  p4  p8  p6  p8  d
    row 5   d   p8  p7  p3  p3  p3  p3  p5  p8  d
    row 4   d   p8  p7  p2  p1  vrl p2  p6  p8  d
    row 3   d   p8  p6  p2  p0  p1  p2  p7  p8  d
    row 2   d   p8  p5  p3  p3  p3  p3  p7  p8  d
    row 1   d   p8  p6  p8  B   p7  p8  p7  p8  d
    row 0   d   d   d   d   T   d   d   d   d   d

The units and their orientation are given in the table below. A MIM's top plate is the first
terminal in the schematic and in LVS.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 38

   * - Unit
     - Size
     - Top, bottom
     - Reason
   * - Cu, MSB and LSB
     - 6.5 x 6.5 um
     - x or l, p0 .. p8 or vrl
     - about 64 fF; 1 % / sqrt(area) of MIM mismatch gives 0.14 LSB sigma at the major carry
   * - bridge
     - 6.5 x 6.33 um
     - l, x
     - sized from the extraction (section 4); its bottom plate and the vss shield under it
       load x, where they only scale the attenuation
   * - trim unit
     - 1.14 x 1.16 um
     - l, t0 .. t2
     - the kit's smallest MIM (1.14 um wide, 1.3 um2), painted by the script because the
       generator draws nothing under 2 x 2 um; the driven trim net takes the bottom plate

2 Wiring
--------

Top plates run on TopMetal1. Each unit's top plate is contacted by one pad of 2 x 2 um at its
centre, and a strap of 2 um runs through the centres of a row's units that share a top net.
This leaves the channels between units free for a vss guard on TopMetal1, which surrounds the
block on l and is open only where the strap of l leaves for the bridge. The two x regions of
the middle rows join rows 1 and 6 through two TopMetal2 trunks over columns 1 and 8, which also
carry x to the pin at the bottom edge.

Node l is drawn on TopMetal1 only. One strap runs from the block down over the bridge to a bar
over the trim units, whose straps enter each trim column from above, so that a strap of l
crosses a trim bottom plate only at its own units. The bridge's bottom plate (x) comes up to
the row 1 straps of x through tabs and TopVia1 in the channels beside it.

Bottom plates leave on Metal4 tracks under each column, one track per net, and join ten Metal3
buses (p0 .. p8, vrl) under the dummy row at the bottom edge, where elvs_dac_switch connects.
Under the bridge and the trim units a Metal4 plate on vss shields their bottom plates (x and
t0 .. t2) from the buses, and the tracks of that column pass beneath it on Metal2. The trim
bottom plates run down to the bottom edge on Metal5. The dummies' bottom plates form one
Metal5 ring, tied to the TopMetal1 ring of their straps.

3 Area and checks
-----------------

The figures below come from `signoff run signoff/elvs_dac_array.toml --only drc,lvs,pex` on
the layout that `make layout` draws.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Result
   * - width x height
     - 100.0 x 80.0 um (10 x 8 sites of 10 um)
   * - area (elvs_dac_array.area_um2)
     - 8000 um2
   * - DRC, the kit's KLayout decks
     - no violation (density and antenna rules not run)
   * - LVS, Magic and netgen
     - 55 devices and 16 ports match; the 31 dummies are dropped as shorted devices
   * - extracted wiring capacitance (elvs_dac_array.wiring_fF)
     - 432 fF, of which 53 fF on x and 26 fF on l

The couplings that move the boundary step are listed below, from
`signoff extract signoff/elvs_dac_array.toml elvs_dac_array` (extracted, capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Coupling
     - fF
     - Effect
   * - l to x
     - 0.76
     - adds to the bridge
   * - l to vss and substrate
     - 17.1
     - lowers the LSB side; trimmed out
   * - l to p0 .. p3 and vrl
     - 6.7
     - adds to each LSB bit's own weight
   * - l to t0, t1, t2
     - 0.35, 0.39, 0.62
     - adds to each trim net's weight
   * - p3 to x
     - 0.19
     - the largest LSB coupling to x, which weighs 16 times more than on l
   * - p4, p5, p6, p7, p8 to x
     - 0.39, 0.55, 1.37, 2.96, 5.86
     - adds to each MSB bit's weight, within 0.17 fF of its share of the units

Magic gives each MIM's top plate about 0.6 fF to the substrate, although its own bottom plate
covers it. Of the 17.1 fF from l to ground, about 10 fF is this term. If it is not real, the
boundary step at the chosen trim code falls by an estimated 0.14 LSB, and the best code stays 3.

4 Bridge and trim
-----------------

The bridge needs no unit match, so its height was set from the extracted array until the
boundary step (code 15 to 16, in LSB of the endpoint line through codes 0 and 511) came to
1 LSB at trim code 3 at tt. The bridge was sized with elvs_dac_switch and elvs_sample still
schematics. The array bench now loads the extracted array with both cells extracted, as the
column does, and steps the DAC through codes 0, 15, 16 and 511 at each trim code. With the
drawn loads the step at code 3 fell by 0.006 LSB at tt, and the bridge was left as it was. The table gives the step against the trim code at each corner from
`signoff sim signoff/elvs_dac_array.toml array --corner CORNER --samples 0` (extracted array,
switches and sampling cell, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14 14 14

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 2.513
     - 1.977
     - 1.507
     - 0.974
     - 0.539
     - 0.007
     - -0.459
     - -0.988
   * - slow_cold
     - 2.504
     - 1.977
     - 1.510
     - 0.984
     - 0.549
     - 0.026
     - -0.438
     - -0.959
   * - fast_hot
     - 2.527
     - 1.981
     - 1.508
     - 0.965
     - 0.530
     - -0.011
     - -0.481
     - -1.020

One trim code moves the step by 0.43 to 0.54 LSB, and the eight codes span 3.5 LSB. Over the
10 mismatch samples of the specification's trim row at tt, the best code is 3 in every sample
and its step is within 0.075 LSB of 1 LSB (`signoff sim signoff/elvs_dac_array.toml array
--corner tt`, extracted array, 0.0035 to 0.0753 LSB, sigma 0.022 LSB). The kit models MIM
mismatch as 1 % / sqrt(area in um2), so one unit of 42 um2 has 0.15 % and the boundary step
0.025 LSB sigma.

The bridge height was set on the first placement. The placement was then changed to balance
each MSB bit's coupling to x (section 2), which lowered the step at code 3 by 0.02 LSB at tt,
and the bridge was left as it was.

5 Steps at the major carries
----------------------------

The DAC step testbench (dac_step) steps the extracted array, with the extracted switches and
sampling cell as its load, through every code pair at which the SAR code carries into bit 4 or
above (15/16, 63/64, 127/128, 191/192, 255/256, 319/320 and 447/448) at trim code 3. The same
run drives every bit alone between two zero codes, and the step that the real-number model
would give is the superposition of those bit weights: a carry into bit j steps by bit j less
every bit below it. Both steps are scaled by their own mean step over the 511 codes. The table
gives both at each corner from `signoff sim signoff/elvsarcolumn.toml dac_step --corner
CORNER` on commit 5cf6af8 (extracted array, switches and sampling cell, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Carry
     - tt
     - tt model
     - slow_cold
     - slow_cold model
     - fast_hot
     - fast_hot model
     - largest difference
   * - 15/16
     - 0.9733
     - 0.9732
     - 0.9842
     - 0.9841
     - 0.9602
     - 0.9601
     - 0.0001
   * - 63/64
     - 0.9131
     - 0.9130
     - 0.9293
     - 0.9293
     - 0.8933
     - 0.8934
     - 0.0001
   * - 127/128
     - 0.9707
     - 0.9708
     - 0.9818
     - 0.9819
     - 0.9570
     - 0.9575
     - 0.0004
   * - 191/192
     - 0.9131
     - 0.9130
     - 0.9293
     - 0.9293
     - 0.8931
     - 0.8934
     - 0.0004
   * - 255/256
     - 0.9507
     - 0.9513
     - 0.9636
     - 0.9644
     - 0.9347
     - 0.9360
     - 0.0013
   * - 319/320
     - 0.9131
     - 0.9130
     - 0.9293
     - 0.9293
     - 0.8929
     - 0.8934
     - 0.0006
   * - 447/448
     - 0.9131
     - 0.9130
     - 0.9293
     - 0.9293
     - 0.8928
     - 0.8934
     - 0.0007

Every carry into bit 6 steps by 0.89 to 0.93 LSB, a DNL of -0.07 to -0.11 LSB, and the other
carries lie closer to 1 LSB. The model's steps follow the transistors' within 0.0013 LSB at
every carry and corner, so the superposed weights hold at the carries and the model's DNL
follows the static array there. The four carries into bit 6 differ by under 0.0006 LSB on the
transistors, so the array's step at 319/320 is no larger than at 191/192 or 447/448.

In a column run outside the project's own cases, which has not been repeated here, an input
near a coarse boundary whose SAR code in its own window sits one below the carry at 320 read
1 LSB lower in that window than in both neighbouring windows (SAR codes near 191 and 447) at
every corner. The static steps above do not explain this, because the three carries
step alike and by less than 0.11 LSB from 1 LSB. The held-charge path does not explain it
either. A copy of the window testbench with the inputs 0.3499 and 0.5499 V, whose SAR codes are
319 in their own windows 2 and 6 and 191 and 447 in the neighbours, in place of 0.348 and
0.448 V, was run with `signoff sim` on commit d702e8a at every corner (the copy is not
committed). Its forced SAR trajectory and fractional residue gave errors that agree between
the three windows of each input within 0.033 LSB at tt, 0.027 LSB at slow_cold and 0.076 LSB
at fast_hot. That leaves the parts that the copy does not simulate, the StrongARM's own
decisions and the coarse decision of the frame, and the cause has not been found.

The model takes its weights from AC analyses of the same extracted cells at their operating
point (block-parameter deck), not from this transient. At tt without mismatch those weights
give a step of 0.9492 LSB at the sub-DAC boundary at trim code 3 (`signoff sim
signoff/elvsarcolumn.toml trim --corner tt --samples 0` on commit 630de79, step_code3), against
0.9733 LSB from the transistors' own step here and 0.974 LSB from the array configuration's
transient. The AC weights thus read the boundary step 0.024 LSB low. Code 15 lifts l by a
large part of the 0.2 V window, where the junctions on l no longer have the capacitance of the
operating point. That is a likely cause, which has not been traced further. The error is
about a twentieth of the trim limit and lies on the side that reads the step error larger at
trim code 3.

6 Not covered
-------------

The planted layout fault (one p4 unit placed as a p5 unit) is caught by LVS. Density and antenna rules were not
run, and no resistance was extracted.
