<!-- ------------------------------------------------------------------------
README.md   elvsarcolumn column ADC hard macro
------------------------------------------------------------------------- -->

# elvsarcolumn

elvsarcolumn is an 11-bit column-parallel ADC hard macro for one pixel column of an image
sensor, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). It converts 0.2 to 1.0 V from a
10 kOhm source follower at 100 kS/s, with a 3.2 MHz clock, from 1.08 to 1.32 V and from
-40 to 125 C. A single-slope stage finds one of 16 bins of 50 mV on a shared ramp. The bin
selects a 200 mV window of a shared tap bus for a 9-bit split-capacitor SAR, and the logic
recombines both codes as code = clamp(128 k + s - 192 - offset, 0, 2047). The window reaches
75 mV past each side of its bin, so a coarse decision that is off by one bin gives the same
code. The first frame after reset measures the converter's own offset, which the logic
subtracts from every later code.

## 1 Block diagram

    vin --> elvs_sample --x--+-- elvs_dac_array -- elvs_dac_switch <-- vrl, vrh <-- elvs_mux <-- tap0 .. tap19
                             +-> elvs_sacmp (xr) ----------> elvs_ctrl <-- clk, rst_n, trim0 .. 2
    ramp, vin --> elvs_sscmp ----------------------------------^      --> code0 .. 10, valid

The six leaf cells are xschem schematics in `xschem/`, each drawn in Magic by its own script
in `layout/` to one common width, and abutted into elvs_core (section 4). The extracted
layouts of the six cells replace their schematics in every bench of the column. The column
`spice/elvs_column.spice` joins elvs_core with the conversion control `rtl/elvs_ctrl.sv`, which
runs inside ngspice through d_cosim and Icarus (`spice/elvs_ctrl_cosim.spice`). Every control
line enters an analog cell through a kit buffer on vdda, and every comparator output leaves
through one on vddd.

The real-number model in `model/` has one SystemVerilog module per cell, wired as elvs_column
around the unchanged elvs_ctrl in Icarus. Its parameters come from one deck of block
testbenches (`bench/params.sp`), which every bench that runs the model simulates at its own
corner and mismatch sample. The production tester's trim procedure is `trim/elvs_trim.py`, and
the elvsarcolumn datasheet gives the pins, the frame, every row with its figures, the trim
procedure and the layout.

## 2 Pins

The macro has the pins below. vdda supplies the analog cells and their control drivers, vddd the
logic and the comparator output buffers, and vss is common.

| Pin | Direction | Function |
|---|---|---|
| vin | in | pixel column, 0.2 to 1.0 V, from a source follower of 10 kOhm |
| ramp | in | shared ramp, 0.2 V at cycle 3 rising to 1.0 V at cycle 19 of each frame |
| tap0 .. tap19 | in | shared tap bus, 0.125 + 0.05 i V |
| clk | in | 3.2 MHz clock |
| rst_n | in | active low, held for at least one whole clock period and released in the clock's low phase; the bank's ramp generator shares it |
| trim0 .. trim2 | in | bridge trim code, 3 by design |
| code0 .. code10 | out | corrected code, loaded at cycle 29 |
| valid | out | high for one clock with each code; low in the offset frame after reset, whose raw code the code pins show |
| vdda, vddd, vss | supply | 1.08 to 1.32 V |

## 3 Results

The table below holds the figures of the transistor column and its blocks at the three corners.
Each figure names the run that made it and says which cells were extracted layouts and which
were schematics. Rows that are not met, and parts not yet built, are listed in
`signoff/pending`. Noise is an estimate from .noise of the StrongARM plus the sampling kT/C of
the simulated capacitances, because ngspice devices are silent in transient.

The figures in the table come from `.ci/run` on a clean clone of commit abee071 with an empty
HOME (`signoff run signoff/elvsarcolumn.toml`, every row met). In every bench of the column the
six leaf cells are their extracted layouts, joined by the netlist of elvs_core, whose LVS on
the abutted layout holds the links between them. signoff labels the StrongARM noise and the
two auto-zero rows as simulated on the schematic. Into those benches signoff itself brings kit
buffers, which its notes give as simulated from the SPICE netlist with no layout extracted, and
the comparator in each of them is its extracted layout. The model rows run the real-number model with block parameters that the
same bench simulated at the same corner and sample, and DNL and missing codes come from the
transition levels of the noise-free model over 10 samples at every corner. The noise stretch
row is missed at fast_hot (0.998 LSB), and the power stretch row is met.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| static error, 12 inputs, endpoint fit (LSB) | 2 at tt, 4 | 0.618 | 1.170 | 0.618 |
| code change with the ramp 40 mV high or low (LSB) | 1 | 1 | 1 | 0 |
| code change after a reset asserted mid-frame (LSB) | no row | 0 | 0 | 0 |
| vdda power at 100 kS/s (uW) | 10 at tt (5 stretch) | 1.389 | 0.844 | 3.981 |
| model against transistors, 12 static codes (LSB) | 2 | 1 | 1 | 1 |
| input-referred noise (LSB rms) | 1.5 (0.8 stretch) | 0.742 | 0.556 | 0.998 |
| StrongARM input noise (uV rms) | 400 | 133.9 | 99.3 | 181.3 |
| auto-zero settling from either rail (mV) | 2 | 0 | 0 | 0 |
| auto-zero loop phase margin (deg) | 60 min | 91.6 | 95.0 | 91.2 |
| DNL after trim, model, worst of 10 samples (LSB) | 0.9 | 0.328 | 0.281 | 0.359 |
| missing codes, model, 10 samples | 0 | 0 | 0 | 0 |
| boundary step error at the picked trim code, 10 samples (LSB) | 0.5 at tt | 0.0713 | | |
| boundary step error at trim code 3, extracted DAC, switch and sampling cells (LSB, project row) | 0.5 | 0.015 | 0.009 | 0.044 |
| failures of the logic bench around the model (RTL, Icarus) | 0 | 0 | | |
| outputs unknown after reset (RTL, Icarus) | 0 | 0 | | |
| drawn array with drawn switches and sampling cell: boundary step error at the best trim code, 10 samples (LSB) | 0.5 at tt | 0.0629 | | |

The trim row's boundary step is taken from the DAC weights of the block-parameter deck, which
are AC analyses at the operating point. At tt without mismatch they read the step at trim code
3 about 0.024 LSB below the extracted cells' own transient step (`doc/elvs_dac_array.rst`,
section 5). The DAC step testbench compares the transistors' step at every major carry of the
SAR code with the superposed bit weights of the same run, and they agree within 0.0013 LSB at
every corner.

elvs_ctrl goes through the kit's stock OpenROAD flow (`flow/elvs_ctrl.tcl`, the flow bench of
the same run). It routes with no violation into 574 cells and 9075.6 um2 of sg13g2_stdcell at
30 % utilisation. With a 5 % derate the worst setup slack is 4.545 ns at the slow Liberty
corner and the worst hold slack 0.086 ns at the fast one. Its power at 3.2 MHz is 22.0 uW at
the slow corner and 33.7 uW at the fast one, so the logic takes more than the 0.84 to 3.98 uW of
the analog column.

The fault check of that run caught the planted half-bridge fault of the array (row
dac_boundary_step, a transient of a few seconds a corner), the Cs fault drawn into the sampling
cell (noise row) and the correction-constant fault (logic bench). The Cs fault planted in the
schematic of elvs_sample alone is no longer caught by the noise row, because the column
simulates the drawn cell. It is listed in `signoff/pending`, which makes the verdict SIGNOFF
OPEN, and the same patch is caught by LVS in `signoff run signoff/elvs_dac_array.toml`, whose
verdict is SIGNOFF PASS.

The schematic column (every cell a schematic, the array without wire loads) gave a static error
of 0.777 LSB at tt and 0.359 LSB at fast_hot, a ramp-shift change of 1 LSB at both, and 0.932
and 3.382 uW (`signoff sim signoff/elvsarcolumn.toml column --schematic`, with a largest step of
50 ns and clock edges of 100 ps). Its slow_cold run stopped with 'timestep too small'. That
setting without the step limit of section 7 converts wrongly at slow_cold on today's netlist
(`doc/column_bench.rst`), so the schematic figures above are kept only as a record.

The twelve static inputs convert at tt to the codes below (CI run of abee071 above, six cells
extracted). The ideal code is (vin - 0.2 V) / 390.625 uV, and the offset frame read 446 at every
corner against an ideal 448. The model row is the real-number model with noise off in the same
column bench.

| vin (V) | 0.205 | 0.298 | 0.365 | 0.431 | 0.487 | 0.553 | 0.627 | 0.685 | 0.747 | 0.833 | 0.901 | 0.995 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 12 | 250 | 422 | 591 | 734 | 904 | 1093 | 1242 | 1400 | 1621 | 1795 | 2036 |
| model | 13 | 251 | 423 | 592 | 735 | 904 | 1094 | 1242 | 1401 | 1622 | 1796 | 2037 |
| ideal | 12.8 | 250.9 | 422.4 | 591.4 | 734.7 | 903.7 | 1093.1 | 1241.6 | 1400.3 | 1620.5 | 1794.6 | 2035.2 |

The block records are listed below. Their testbenches are run by hand with `make sim
BENCH=NAME CORNER=CORNER` or by the sweep targets of section 6.

| Record | What it holds |
|---|---|
| `doc/elvs_dac_array.rst` | the drawn array, its checks, and the boundary step against trim code at every corner |
| `doc/window.rst` | the code error between neighbouring windows, its cause and fix |
| `doc/column_bench.rst` | the column testbench, its reset case and its step control |
| `doc/crossings.rst` | every block at the range crossings and with passives against transistors |
| `doc/mismatch.rst` | coarse trip error, StrongARM offset, trim coverage and the column over fixed seeds |
| `doc/params.rst` | the block-parameter deck of the model, its testbenches and run time |
| `doc/linearity.rst` | the model's DNL and missing codes from transition levels |
| `doc/cpu.rst` | the CPU time of the sign-off by bench, before and after the cuts |
| `doc/design_review.rst` | the plan's review findings and what covers each |
| `doc/datasheet.rst` | the datasheet: pins, frame, every row at every corner, the trim procedure for the tester, the layout and the logic |

## 4 Layout

Every leaf cell is drawn by its own Magic script in `layout/`, and `make layout` writes their
GDS and that of the assembly elvs_core into `build/layout/`. The six leaves share one width of
100 um and stand from the pixel side down as elvs_sscmp, elvs_sacmp, elvs_sample,
elvs_dac_array, elvs_dac_switch and elvs_mux. `layout/frame.tcl` holds the width and the place
and layer of every port on the upper and lower edges, so the cells abut with no wire between
them. Control lines and outputs run in a channel of Metal2 lines along the right edge, with vss
and vdda as its outer shields, and pass each cell as feed-throughs that are ports of its
schematic and are extracted with it. x, xr and l cross only abutments. `layout/elvs_core.tcl`
only places the six GDS and labels the ports of elvs_core.

The column instantiates elvs_core, whose netlist (`xschem/elvs_core.sch`) is both the one that
every column bench simulates around the six extracted leaves and the one that the LVS of the
assembled layout uses. Each of the seven drawn cells has its own configuration of kind analog
in `signoff/`, with DRC, LVS and one row on that cell alone. The sizes below are those of the
scripts, and the areas are the LVS figures CELL.area_um2 of the CI run of section 3.

| Cell | Own row | Size (um) | Area (um2) |
|---|---|---|---|
| elvs_sscmp | auto-zero settling | 100.0 x 12.9 | 1290 |
| elvs_sacmp | offset of the drawn cell with no mismatch | 100.0 x 91.2 | 9120 |
| elvs_sample | tracking error in 600 ns | 100.0 x 94.0 | 9400 |
| elvs_dac_array | trim row of the specification | 100.0 x 80.0 | 8000 |
| elvs_dac_switch | leakage into l over its swing | 100.0 x 25.6 | 2560 |
| elvs_mux | TG on-resistance | 100.0 x 36.3 | 3630 |
| elvs_core | code spread of one held input over three windows | 100.0 x 340.0 | 34000 |

The plots below are made by `doc/plots/layout.py` with KLayout's Python module.

![elvs_core layout](doc/plots/elvs_core_layout.png)

![elvs_dac_array layout](doc/plots/elvs_dac_array_layout.png)

![elvs_dac_switch layout](doc/plots/elvs_dac_switch_layout.png)

![elvs_sample layout](doc/plots/elvs_sample_layout.png)

![elvs_sacmp layout](doc/plots/elvs_sacmp_layout.png)

![elvs_sscmp layout](doc/plots/elvs_sscmp_layout.png)

![elvs_mux layout](doc/plots/elvs_mux_layout.png)

## 5 Tools

The project needs the tools below. The build installs the Debian packages it uses; the others
come with the machine image.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/elvsarcolumn.toml` judges every row of the specification, and `signoff run signoff/elvs_dac_array.toml` the drawn array. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 | every bench, with the kit's PSP models and d_cosim |
| xschem | netlists of the leaf cells |
| Magic | the layout script of elvs_dac_array, and extraction and LVS through signoff |
| KLayout, Netgen | DRC and LVS through signoff; KLayout's Python module for the layout plot |
| Icarus Verilog 13 | the control logic, its testbenches, its co-simulation image and the real-number model |
| Yosys, OpenROAD | elvs_ctrl through the kit's stock OpenROAD flow (`flow/elvs_ctrl.tcl`) |
| Python 3 | the production trim procedure `trim/elvs_trim.py` and its tests |
| gnuplot | the datasheet's plots |
| Tcl 8.6 with tcllib | the benches' command scripts and the tests |
| IHP SG13G2 PDK | under `$PDK_ROOT` |

## 6 Commands

Draw the array, netlist the cells and build the logic image:

    make all

Convert the static inputs on the transistor column at typical and print their codes:

    make column

Run the tests (Tcl tests of the column measurements, the model's DNL measurement and the
block-parameter readings, RTL testbenches around an ideal converter and around the real-number
model, the reset test, and the trim procedure's tests):

    make test

Write the datasheet's tables from the reports of the last `signoff run`, and its plots from the
model and trim benches run with `make sim BENCH=model` and `make sim BENCH=trim`:

    make datasheet RUN="description of the run"

The CPU table of `doc/cpu.rst` is written from the run folders of the last sign-off, with the
core-seconds and wall seconds that `/usr/bin/time` printed around `.ci/run`:

    tclsh doc/cpu.tcl -run "description of the run" -total CORE_SECONDS -wall SECONDS

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` installs
what it needs, runs the tests and then the sign-off, as CI does. The runs too long for CI are
make targets whose results are recorded: `make crossings` (passives against transistors) and
`make mismatch` (coarse trip error and StrongARM offset over 30 samples, the array over 10
samples at every corner, and the column at tt over three seeds).

## 7 Run time

`.ci/run` took 14,258 core-seconds (14,160 s user and 97 s system under `/usr/bin/time`) and
37 min 22 s of wall time on 8 cores, on a clean clone of commit abee071 with an empty HOME and a
read-only copy of the shared folder beside it. The budget is 12,000 core-seconds and 30 minutes,
so the run misses both, and the miss is listed in `signoff/pending`; on a machine of 2 cores
those core-seconds alone are about 119 of the 120 minutes that CI allows.
`signoff run signoff/elvsarcolumn.toml` spent 1,753 s of wall time on its spec check and 116 s
on its four planted faults. The clean-clone run of commit f468624, in which elvs_sscmp,
elvs_sacmp and elvs_mux were still schematics, took 10,186 core-seconds and 23 min 24 s. The
CPU record (`doc/cpu.rst`) splits the run by bench and corner, and gives the parts before the
cuts, when the run of commit d0835d8 took about 19,000 core-seconds and 56 minutes.

The column runs with a largest step of 50 ns and clock edges of 100 ps, and a behavioural source
on an isolated capacitor holds the step near 1 ns while the StrongARM evaluates, because a
longer step across the onset of its regeneration flips its hold latch at slow_cold
(`doc/column_bench.rst`). Every code and offset-frame code is unchanged against the deck with a
1 ns step, and every frame's vdda charge lies within 0.08 % of it, at every corner. Its three
corners took 9,710 core-seconds in the run of abee071, against 6,387 in the run of f468624,
10,736 before the cuts and a share of 6,000. One frame took 114.2 to 123.9 s of CPU at the
three corners in the run of abee071 (frame_cpu_s, the largest of each corner's runs), against
75.6 to 81.9 s in the run of f468624 and 56 s at tt in a run of the column bench alone on
commit 6b20ca3 (`signoff sim signoff/elvsarcolumn.toml column --corner tt`, its six
simulations at once). The frame time and the column's share stay listed in `signoff/pending`.
The block-parameter deck takes 21 to 34 s a run against about 190 s before, and the longest
run of the model in Icarus 8 s against 18 s.
