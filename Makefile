# ------------------------------------------------------------------------
# Makefile   netlists, logic build, testbenches and sign-off
# ------------------------------------------------------------------------
CELLS    := elvs_sample elvs_sscmp elvs_mux elvs_dac_array elvs_dac_switch elvs_sacmp
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/elvs_core.spice
CONFIG   := signoff/elvsarcolumn.toml
XSCHEM   := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschemrc

# xschem wants a user folder; a private one keeps the build independent of HOME
XHOME    := $(CURDIR)/build/home

.PHONY: all netlists rtl layout column test test-tcl test-rtl test-trim signoff sim datasheet clean

all: netlists rtl layout

# ------------------------------------------------------------------------
# schematics
# ------------------------------------------------------------------------
netlists: $(NETLISTS)

# A pin left without a label gets a net named netN, so such a netlist is refused.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(XHOME)/.xschem
	cd xschem && HOME=$(XHOME) $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch
	@test -s $@
	@! grep -nE '\bnet[0-9]+\b' $@ || (echo "$@: unlabelled pin" && rm -f $@ && false)

# The column includes elvs_core as a subcircuit, and the leaves' symbols
# call the extracted cells that signoff supplies.
build/netlist/elvs_core.spice: xschem/elvs_core.sch $(CELLS:%=xschem/%.sym) xschem/xschemrc
	@mkdir -p build/netlist $(XHOME)/.xschem
	cd xschem && HOME=$(XHOME) $(XSCHEM) --tcl 'set top_is_subckt 1' -o ../build/netlist -N elvs_core.spice elvs_core.sch
	@test -s $@
	@! grep -nE '\bnet[0-9]+\b' $@ || (echo "$@: unlabelled pin" && rm -f $@ && false)

# ------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------
# Every leaf cell has its own script, and elvs_core places their layouts.
LEAVES := $(filter-out elvs_core,$(patsubst layout/%.tcl,%,$(wildcard layout/elvs_*.tcl)))
DRAWN  := $(LEAVES) $(if $(wildcard layout/elvs_core.tcl),elvs_core)
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

# Magic exits 0 after an error in a batch script, so the rule removes its
# target first and asks for the script's last line, which names the cell.
build/layout/%.gds: layout/%.tcl layout/frame.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.log
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || (cat build/layout/$*.log && false)
	@grep -q '^$*: [0-9.]* x [0-9.]* um$$' build/layout/$*.log || \
	    (cat build/layout/$*.log && echo "$@: the script stopped before its end" && rm -f $@ && false)
	@test -s $@

build/layout/elvs_core.gds: $(LEAVES:%=build/layout/%.gds)

# ------------------------------------------------------------------------
# logic
# ------------------------------------------------------------------------
rtl: build/rtl/elvs_ctrl.vvp build/rtl/elvs_ctrl_logic.spice

build/rtl/elvs_ctrl.vvp build/rtl/elvs_ctrl_logic.spice &: rtl/elvs_ctrl.sv tests/rtl/run.tcl
	@mkdir -p build/rtl
	tclsh tests/rtl/run.tcl cosim

# ------------------------------------------------------------------------
# testbenches
# ------------------------------------------------------------------------
# the static inputs on the transistor column at typical, with their codes
column: all
	signoff sim $(CONFIG) column --corner tt

test: all test-tcl test-rtl test-trim

test-tcl:
	tclsh tests/run.tcl

test-rtl:
	tclsh tests/rtl/run.tcl

test-trim:
	python3 -m unittest discover -s tests/trim -v

# ------------------------------------------------------------------------
# sign-off
# ------------------------------------------------------------------------
signoff: all
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# datasheet tables from the reports of the last sign-off run, and its plots
# from the model and trim benches run with make sim
datasheet:
	tclsh doc/rows.tcl -run "$(RUN)"
	tclsh doc/plots/plots.tcl

clean:
	rm -rf build spec

# ------------------------------------------------------------------------
# sweeps outside CI, recorded in doc/crossings.rst and doc/mismatch.rst
# ------------------------------------------------------------------------
SWEEPS        := build/sweeps
CROSS_BENCHES := sample mux_ron dac_step window droop sscmp sacmp

.PHONY: crossings mismatch mismatch-blocks mismatch-array mismatch-column

# passives against transistors: ss MOS with bcs R and C, ff MOS with wcs
crossings: all
	signoff sim sweeps/crossings.toml $(CROSS_BENCHES) -j 4 \
	    --corner ss_passives_bcs,ff_passives_wcs --out $(SWEEPS)/crossings

mismatch: mismatch-blocks mismatch-array mismatch-column

# coarse trip error and StrongARM offset over 30 fixed-seed samples
mismatch-blocks: all
	signoff sim $(CONFIG) sscmp -j 4 --corner tt --samples 30 --out $(SWEEPS)/sscmp
	signoff sim $(CONFIG) sacmp_offset -j 4 --corner tt,fast_hot --samples 30 --out $(SWEEPS)/sacmp_offset

# sub-DAC boundary step against trim code, extracted array, 10 samples
mismatch-array: all layout
	signoff sim signoff/elvs_dac_array.toml array -j 4 --corner tt,slow_cold,fast_hot \
	    --samples 10 --out $(SWEEPS)/array

# whole column at tt, three fixed seeds
mismatch-column: all layout
	ELVS_WORKERS=3 signoff sim $(CONFIG) column -j 3 --corner tt --samples 3 --out $(SWEEPS)/column
