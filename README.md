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

The six leaf cells are xschem schematics in `xschem/`. elvs_dac_array, the MIM units of the
split DAC, is also drawn common-centroid in Magic by `layout/elvs_dac_array.tcl`, and its
extracted layout replaces the schematic in every bench of the column. The column
`spice/elvs_column.spice` joins the cells with the conversion control `rtl/elvs_ctrl.sv`, which
runs inside ngspice through d_cosim and Icarus (`spice/elvs_ctrl_cosim.spice`). Every control
line enters an analog cell through a kit buffer on vdda, and every comparator output leaves
through one on vddd.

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

The table below holds the figures of the transistor column and its blocks. Each figure comes
from the schematic (no layout is drawn yet) and names the run that made it. Rows that are not
met, and parts not yet built, are listed in `signoff/pending`.

The figures come from `.ci/run` on a clean clone of commit 282b97b (its `signoff run
signoff/elvsarcolumn.toml`, SIGNOFF OPEN), on the schematic with estimated wire loads.
Noise is an estimate from .noise of the StrongARM plus the sampling kT/C of the simulated
capacitances, because ngspice devices are silent in transient.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| static error, 12 inputs, endpoint fit (LSB) | 2 at tt, 4 | 0.777 | 0.777 | 0.777 |
| code change with the ramp 40 mV high or low (LSB) | 1 | 1 | 1 | 1 |
| vdda power at 100 kS/s (uW) | 10 at tt (5 stretch) | 0.941 | 0.490 | 3.474 |
| input-referred noise (LSB rms) | 1.5 (0.8 stretch) | 0.641 | 0.470 | 0.834 |
| StrongARM input noise (uV rms) | 400 | 113.3 | 81.2 | 148.7 |
| auto-zero settling from either rail (mV) | 2 | 0 | 0 | 0 |
| auto-zero loop phase margin (deg) | 60 min | 91.8 | 96.5 | 91.3 |
| outputs unknown after reset (RTL, Icarus) | 0 | 0 | | |

The noise stretch row is missed at fast_hot (0.834 LSB). The rows of the real-number model,
the trim procedure, the logic bench around the model and the OpenROAD flow have no bench yet
and stand in `signoff/pending`.

The twelve static inputs convert at tt to the codes below (same run). The ideal code is
(vin - 0.2 V) / 390.625 uV, and the offset frame read 447 against an ideal 448.

| vin (V) | 0.205 | 0.298 | 0.365 | 0.431 | 0.487 | 0.553 | 0.627 | 0.685 | 0.747 | 0.833 | 0.901 | 0.995 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 13 | 251 | 423 | 591 | 734 | 904 | 1093 | 1241 | 1400 | 1620 | 1794 | 2035 |
| ideal | 12.8 | 250.9 | 422.4 | 591.4 | 734.7 | 903.7 | 1093.1 | 1241.6 | 1400.3 | 1620.5 | 1794.6 | 2035.2 |

Design testbenches that no row uses (sample, mux_ron, dac_step, droop, cosim_smoke) are run
by hand with `make sim BENCH=NAME CORNER=CORNER`; their figures and the range crossings are in
`doc/crossings.rst` and in the design notes.

## 4 Tools

The project needs the tools below. The build installs the Debian packages it uses; the others
come with the machine image.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/elvsarcolumn.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 | every bench, with the kit's PSP models and d_cosim |
| xschem | netlists of the leaf cells |
| Icarus Verilog 13 | the control logic, its testbenches and its co-simulation image |
| Tcl 8.6 with tcllib | the benches' command scripts and the tests |
| IHP SG13G2 PDK | under `$PDK_ROOT` |

## 5 Commands

Convert the static inputs on the transistor column at typical and print their codes:

    make column

Run the tests (Tcl measurement tests, RTL testbench and reset test):

    make test

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` installs
what it needs, runs the tests and then the sign-off, as CI does.

## 6 Run time

One transistor frame took 113 s of one core at tt on the first working column: 226 s for the
offset frame and one conversion, from `signoff sim signoff/elvsarcolumn.toml column --corner tt`
with seven runs side by side on 8 cores (schematic). That is slower than the 60 s planned, so
the column bench converts four inputs a run after one offset frame, which saves 15 of 40
frames a corner.

`.ci/run` took 1144 s on 8 cores on a clean clone of commit 282b97b with an empty HOME, of
which `signoff run` spent 1133 s on its spec check.
