XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vco_core vco_bias vco_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt

.PHONY: all netlists osc test unit clean iref-step

all: osc

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

osc: netlists
	signoff sim signoff/vco.toml osc --corner $(CORNER)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists
	tclsh tests/all.tcl
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	set -e; for config in $(CONFIGS); do signoff run $$config; done

unit: netlists
	tclsh tests/all.tcl

clean:
	rm -rf build

# one-off records outside CI
iref-step: netlists
	signoff sim signoff/vco.toml iref_step --corner $(CORNER)
