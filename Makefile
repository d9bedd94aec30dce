# ------------------------------------------------------------------------
# Makefile   netlists, logic build, testbenches and sign-off
# ------------------------------------------------------------------------
CELLS    := elvs_sample elvs_sscmp elvs_mux elvs_dac elvs_sacmp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/elvsarcolumn.toml
XSCHEM   := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschemrc

# xschem wants a user folder; a private one keeps the build independent of HOME
XHOME    := $(CURDIR)/build/home

.PHONY: all netlists rtl column test test-tcl test-rtl signoff sim clean

all: netlists rtl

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

test: all test-tcl test-rtl

test-tcl:
	tclsh tests/run.tcl

test-rtl:
	tclsh tests/rtl/run.tcl

# ------------------------------------------------------------------------
# sign-off
# ------------------------------------------------------------------------
signoff: all
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf build spec
