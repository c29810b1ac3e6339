XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vco_core vco_bias vco_ota vco_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt

.PHONY: all netlists osc test unit clean iref-step crossings tune-crossings mode-changes layout layout-plot model records tuning-curves pn-offsets startup-record plots gnuplot results-table long-record mismatch-record

all: osc

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

osc: netlists layout model
	signoff sim signoff/vco.toml osc --corner $(CORNER)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the crossings' tuning runs share the cores with the other configurations, and their log
# follows theirs
SIDE_CONFIG := signoff/vco_crossings.toml

test: netlists layout model
	tclsh tests/all.tcl
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(SIDE_CONFIG) -j 4 > build/side_config.log 2>&1 & side=$$!; status=0; \
	for config in $(filter-out $(SIDE_CONFIG),$(CONFIGS)); do signoff run $$config || status=1; done; \
	wait $$side || status=1; cat build/side_config.log; exit $$status

unit: netlists
	tclsh tests/all.tcl

model: build/model/vco.osdi

build/model/vco.osdi: model/vco.va
	@mkdir -p $(@D)
	openvaf $< -o $@

clean:
	rm -rf build

# one-off records outside CI
iref-step: netlists layout model
	signoff sim signoff/vco.toml iref_step --corner $(CORNER)

# en and range toggled while the VCO runs, at the slow and the fast corner
mode-changes: netlists layout model
	@mkdir -p build
	for corner in ss_cold ff_cold; do \
		signoff sim signoff/vco.toml mode_changes --corner $$corner --out build/mode_changes_$$corner \
			> build/mode_changes_$$corner.log 2>&1 & \
	done; wait
	cat build/mode_changes_ss_cold.log build/mode_changes_ff_cold.log

# each block's shortest benches at the crossings of the specification's ranges; misses are recorded, not fatal
CROSSINGS := ss_cold_high ff_hot_low ff_cold_cap_wcs ss_hot_cap_bcs
CROSSING_BENCHES := loopgain replica buffer current_ln

crossings: netlists layout model
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do ( for bench in $(CROSSING_BENCHES); do \
		signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$corner.$$bench \
			> build/crossings/$$corner.$$bench.log 2>&1 || echo "$$bench $$corner: signoff sim failed" \
			>> build/crossings/$$corner.$$bench.log; \
	done ) & done; wait
	cat build/crossings/*.log | grep -E '^row |failed'

# band coverage at the passives-against-transistors crossings, both ends of the supply and the
# temperature range, both modes; misses are recorded, not fatal
TUNE_CROSSINGS := ss_hot_cap_bcs ff_cold_cap_wcs

tune-crossings: netlists layout model
	@mkdir -p build/crossings
	for corner in $(TUNE_CROSSINGS); do \
		signoff sim bench/crossings.toml tune_ln tune_lp --corner $$corner --at vdd=1.08,1.32 --at temp=-20,85 \
			--samples 0 --out build/crossings/$$corner.tune > build/crossings/$$corner.tune.log 2>&1 \
			|| echo "tune at $$corner: a row missed or a run failed" >> build/crossings/$$corner.tune.log; \
	done
	grep -h -E '^row (cover|overlap)_|failed' build/crossings/*.tune.log

# drawn core: Magic draws it and writes the tank wiring beside the GDS, and EXTBlock is added over
# the resistors; the netlist that the models configuration simulates has Magic's fingers merged and
# the tank wiring in series with each branch
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/vco_core.gds build/layout/vco_core.sim.spice

build/layout/vco_core.gds: layout/vco_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	$(PYTHON_EXE) layout/extblock.py $@

build/layout/vco_core.wires: build/layout/vco_core.gds
	@test -s $@

build/extracted/vco_core.spice: build/layout/vco_core.gds build/xschem/vco_core.spice
	signoff extract signoff/vco_core.toml vco_core

build/layout/vco_core.sim.spice: build/extracted/vco_core.spice build/layout/vco_core.wires tcl/extracted.tcl
	tclsh tcl/extracted.tcl build/extracted/vco_core.spice build/xschem/vco_core.spice build/layout/vco_core.wires $@

doc/vco_core.png: build/layout/vco_core.gds layout/plot.py
	klayout -zz -r layout/plot.py

layout-plot: doc/vco_core.png

# records for the datasheet, outside CI: the model's tuning curves at every corner, the
# phase-noise estimate against offset and the start-up at typical; a failed run is recorded
RECORD_CORNERS := tt ss_cold ss_hot ff_cold

records: tuning-curves pn-offsets startup-record

tuning-curves: netlists layout model
	@mkdir -p build/records doc/records
	for corner in $(RECORD_CORNERS); do ( \
		signoff sim signoff/vco.toml model --corner $$corner --out build/records/model_$$corner \
			> build/records/model_$$corner.log 2>&1 || echo "model bench at $$corner failed" >> build/records/model_$$corner.log; \
		tclsh tcl/curves.tcl build/records/model_$$corner/spec/model/$$corner $$corner doc/records/tuning_$$corner.txt \
			>> build/records/model_$$corner.log 2>&1 ) & \
	done; wait
	grep -h -E '^row |failed' build/records/model_*.log

pn-offsets: netlists layout model
	@mkdir -p build/records doc/records
	for bench in pn_ln pn_lp; do ( \
		signoff sim signoff/vco.toml $$bench --corner tt --out build/records/$$bench > build/records/$$bench.log 2>&1; \
		tclsh tcl/records.tcl offsets build/records/$$bench/spec/$$bench/tt doc/records/$${bench}_tt.txt ) & \
	done; wait
	grep -h '^row ' build/records/pn_l?.log

startup-record: netlists layout model
	@mkdir -p build/records doc/records
	for bench in startup_ln startup_lp; do ( \
		signoff sim signoff/vco.toml $$bench --corner tt --out build/records/$$bench > build/records/$$bench.log 2>&1; \
		tclsh tcl/records.tcl startup build/records/$$bench/spec/$$bench/tt doc/records/$${bench}_tt.txt ) & \
	done; wait
	grep -h '^row ' build/records/startup_l?.log

# the whole VCO from enable to 12 us at code 4, Vtune 0.6 V, at every corner in both modes, about
# 45 CPU minutes a run; LONG_JOBS runs side by side, and a failed run is recorded
LONG_JOBS ?= 3

long-record: netlists layout model
	@mkdir -p build/records doc/records
	for corner in $(RECORD_CORNERS); do for mode in ln lp; do echo $$corner $$mode; done; done | \
	xargs -P $(LONG_JOBS) -L 1 sh -c 'rng=$$( [ $$1 = ln ] && echo 1 || echo 0 ); run=build/records/long_$$0_$$1; \
		signoff sim signoff/vco.toml long_record --corner $$0 --at rng=$$rng -j 1 --out $$run > $$run.log 2>&1 \
			|| echo "long_record at $$0 in mode $$1 failed" >> $$run.log; \
		tclsh tcl/records.tcl long $$run/spec/long_record/$${0}_rng_$$rng.0 doc/records/long_$$0_$$1.txt >> $$run.log 2>&1 \
			|| { echo "long_record at $$0 in mode $$1 failed" > doc/records/long_$$0_$$1.txt; cat $$run.log >> doc/records/long_$$0_$$1.txt; }'
	grep -h -E 'failed|closed' doc/records/long_*.txt

# 30 mismatch samples of each current row at its worst grid point, ff process at 85 C and 1.08 V
mismatch-record: netlists layout model
	@mkdir -p build/records doc/records
	signoff sim signoff/vco.toml current_ln current_lp --corner ff_cold --at temp=85 --at vdd=1.08 --samples 30 \
		-j 2 --out build/records/mismatch > build/records/mismatch.log 2>&1 || echo "mismatch run failed" >> build/records/mismatch.log
	tclsh tcl/records.tcl mismatch build/records/mismatch/spec doc/records/mismatch_worst_grid.txt \
		|| { echo "mismatch record failed" > doc/records/mismatch_worst_grid.txt; cat build/records/mismatch.log >> doc/records/mismatch_worst_grid.txt; }
	grep -E '^row |failed' build/records/mismatch.log; grep '^#' doc/records/mismatch_worst_grid.txt

# plots from the committed records; gnuplot comes from Debian's gnuplot-nox
PLOTS := doc/tuning.png doc/phase_noise.png doc/startup.png

plots: $(PLOTS)

gnuplot:
	command -v gnuplot > /dev/null || (apt-get update -q && apt-get install -y -q gnuplot-nox)

doc/tuning.png: doc/plots/tuning.gp doc/records/tuning_tt.txt | gnuplot
	gnuplot $<

doc/phase_noise.png: doc/plots/phase_noise.gp doc/records/pn_ln_tt.txt doc/records/pn_lp_tt.txt | gnuplot
	gnuplot $<

doc/startup.png: doc/plots/startup.gp doc/records/startup_ln_tt.txt doc/records/startup_lp_tt.txt | gnuplot
	gnuplot $<


# the datasheet's results table from a sign-off run's values: make results-table VALUES=... RUN="..."
results-table:
	tclsh tcl/datasheet.tcl signoff/vco.limits.toml,signoff/vco.toml $(VALUES) "$(RUN)" doc/results.rst

# the phase-noise estimate's tank term at Vtune 0.15 to 1.05 V and at the codes nearest 2402 and
# 2480 MHz, every corner in both modes; TANK_JOBS runs side by side, and a failed run is recorded
TANK_JOBS ?= 2

.PHONY: tank-record

tank-record: netlists layout model
	@mkdir -p build/records doc/records
	for mode in ln lp; do for corner in $(RECORD_CORNERS); do echo $$corner $$mode; done; done | \
	xargs -P $(TANK_JOBS) -L 1 sh -c 'run=build/records/tank_$$0_$$1; \
		signoff sim signoff/vco.toml tank_$$1 --corner $$0 -j 1 --out $$run > $$run.log 2>&1 \
			|| echo "tank_$$1 at $$0 failed" >> $$run.log; \
		tclsh tcl/tank_record.tcl $$run/spec/tank_$$1/$$0 $$run.log doc/records/tank_$$0_$$1.txt || true'
	grep -H -E 'failed|^[0-9]' doc/records/tank_*.txt

# the settled carrier at a maximum time step of 10 ps and of 2 ps, band code 4, Vtune 0.6 V, both
# modes, at every corner; STEP_JOBS runs side by side, and a failed run is recorded
STEP_JOBS ?= 2

.PHONY: step-error settled-point

step-error: netlists layout model
	@mkdir -p build/records doc/records
	for corner in $(RECORD_CORNERS); do echo $$corner; done | \
	xargs -P $(STEP_JOBS) -L 1 sh -c 'run=build/records/accuracy_$$0; \
		signoff sim bench/accuracy.toml accuracy --corner $$0 -j 1 --out $$run > $$run.log 2>&1 \
			|| echo "accuracy at $$0 failed" >> $$run.log'
	tclsh tcl/bench_record.tcl step-error doc/records/step_error.txt \
		$(foreach corner,$(RECORD_CORNERS),build/records/accuracy_$(corner)/spec/accuracy/$(corner)); \
	cat doc/records/step_error.txt

# the core current and the tail gates' offset above gate_rep at the running state, from the current
# benches: the current rows' worst grid point (low-power mode, ff, 85 C, 1.08 V) and each corner at
# its own supply and temperature in both modes
SETTLED_POINTS := ff_cold:85:1.08:current_lp tt:27:1.2:current_ln tt:27:1.2:current_lp \
	ss_cold:-20:1.08:current_ln ss_cold:-20:1.08:current_lp ss_hot:85:1.08:current_ln \
	ss_hot:85:1.08:current_lp ff_cold:-20:1.32:current_ln ff_cold:-20:1.32:current_lp

# single-bench runs at grid points given as corner:temp:vdd:bench, and their record; a failed run
# is recorded: $(call point_record,POINTS,KIND,RECORD)
define point_record
	@mkdir -p build/records doc/records
	for point in $(1); do echo $$point | tr : ' '; done | \
	xargs -P $(STEP_JOBS) -L 1 sh -c 'run=build/records/settled_$$0_$$1_$$2_$$3; \
		signoff sim signoff/vco.toml $$3 --corner $$0 --at temp=$$1 --at vdd=$$2 --samples 0 -j 1 --out $$run \
			> $$run.log 2>&1 || echo "$$3 at $$0, $$1 C, $$2 V failed" >> $$run.log'
	tclsh tcl/bench_record.tcl $(2) $(3) \
		$$(for point in $(1); do echo $$point | tr : ' '; done | \
			while read corner temp vdd bench; do echo build/records/settled_$${corner}_$${temp}_$${vdd}_$$bench/spec/$$bench/*; done)
	cat $(3)
endef

settled-point: netlists layout model
	$(call point_record,$(SETTLED_POINTS),settled-point,doc/records/settled_point.txt)

# the core current to 400 ns with the tail gates held to 300 ns, against the 72 ns bench at the same
# point, at each current row's worst grid point (ff, 85 C, 1.08 V in both modes); a failed run is recorded
SETTLED_LONG_RUNS := ff_cold:85:1.08:settled_long_lp ff_cold:85:1.08:current_lp \
	ff_cold:85:1.08:settled_long_ln ff_cold:85:1.08:current_ln

.PHONY: settled-long

settled-long: netlists layout model
	$(call point_record,$(SETTLED_LONG_RUNS),settled-long,doc/records/settled_long.txt)
