XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vco_core vco_bias vco_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt

.PHONY: all netlists osc test signoff clean

all: osc

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

osc: netlists
	signoff sim signoff/vco.toml osc --corner $(CORNER)

test: netlists
	tclsh tests/all.tcl

signoff: netlists
	signoff run signoff/vco.toml

clean:
	rm -rf build
