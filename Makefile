SIGNOFF ?= signoff
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all conversion window window-mismatch test unit layout cosim window-cells antenna picture plots pending crossings saturation chain overdrive sine clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: conversion

# MAIN JOB
conversion: layout
	$(SIGNOFF) sim signoff/notfa.toml conversion --corner tt

# WINDOW MAIN JOB
# Calibration and the code centres at sp = 8 at tt, which print the code read at each centre.
window: cosim
	$(SIGNOFF) sim benches/window_main.toml centres --corner tt --out build/window

# LAYOUT
# Magic writes build/gds/notfa_core.gds and build/lef/notfa_core.lef, and nothing outside build/.
# The old files go first, since Magic exits cleanly from a script that stopped on an error.
layout:
	mkdir -p build/gds build/lef
	rm -f build/gds/notfa_core.gds build/lef/notfa_core.lef
	$(MAGIC) layout/notfa_core.tcl </dev/null
	test -s build/gds/notfa_core.gds
	test -s build/lef/notfa_core.lef

# WINDOW LOGIC IN D_COSIM
# The logic's RTL as a shared library for d_cosim, and the model line that names it by its whole
# path for spice/notfa_window_logic.spice. vlnggen names its output after a .v source, so with .sv
# sources it writes .so and _obj_dir. It also exits cleanly from a failed build, so the library is
# checked, and so are the ports in Verilator's header, whose order the d_cosim lists follow.
COSIM_SOURCES := benches/notfa_window_cosim.sv rtl/notfa_window_logic.sv
COSIM_HEADER := '/* Generated code: do not edit. */'
COSIM_INPUTS := 'VL_DATA(,pins,22,0)'
COSIM_OUTPUTS := 'VL_DATA(,word0,29,0)' 'VL_DATA(,word1,29,0)' 'VL_DATA(,word2,28,0)' 'VL_DATA(,word3,28,0)'

cosim: build/cosim/notfa_window_cosim.spice

build/cosim/notfa_window_cosim.spice: $(COSIM_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module notfa_window_cosim $(addprefix ../../,$(COSIM_SOURCES)) > vlnggen.log 2>&1
	test -s build/cosim/.so
	mv build/cosim/.so build/cosim/notfa_window_cosim.so
	printf '%s\n' $(COSIM_HEADER) $(COSIM_INPUTS) | cmp - build/cosim/_obj_dir/inputs.h
	printf '%s\n' $(COSIM_HEADER) $(COSIM_OUTPUTS) | cmp - build/cosim/_obj_dir/outputs.h
	printf '.model notfa_window_cosim d_cosim(simulation="%s" delay={notfa_window_register_delay})\n' \
		"$(CURDIR)/build/cosim/notfa_window_cosim.so" > $@

# WINDOW LOGIC IN KIT CELLS
# The same RTL synthesized by Yosys into kit cells, as a SPICE subcircuit for the logic's power and
# leakage decks.
window-cells: build/window_logic/notfa_window_logic_cells.spice

build/window_logic/notfa_window_logic_cells.spice: rtl/notfa_window_logic.sv scripts/window_synth.tcl scripts/window_cells.tcl
	tclsh scripts/window_synth.tcl build/window_logic

# ANTENNA CHECK
# Not run by CI. signoff runs no antenna rules on an analog block, so Magic checks the drawn core
# against the kit's rules, with its extraction files in build/antenna. A violation or a check that
# did not finish fails.
antenna: layout
	rm -rf build/antenna
	mkdir -p build/antenna
	cd build/antenna && $(MAGIC) ../../layout/antenna.tcl </dev/null > magic.log 2>&1
	tclsh layout/antenna_report.tcl build/antenna/magic.log

# Magic plots in colour only on a real display, so the picture runs under Xvfb. Not run by CI.
picture: layout
	apt-get install -y -qq xvfb xauth netpbm >/dev/null
	tclsh layout/picture.tcl build/gds/notfa_core.gds notfa_core doc/notfa_core.png 800

# DATASHEET PLOTS
# Not run by CI: the plots of doc/datasheet.md from the sign-off run in build/signoff/notfa, whose
# name RUN gives (for example RUN="sign-off run of commit abc1234, extracted core").
SPEC := build/signoff/notfa/spec

plots:
	test -n "$(RUN)"
	apt-get install -y -qq gnuplot-nox >/dev/null
	tclsh scripts/datasheet.tcl $(SPEC) doc "$(RUN)"

# TESTS
# The configurations run side by side, each on its share of the cores, with the project's own tests
# beside them, and each log is printed once its run has ended, in the order of CONFIGS. One after
# another, the cores stood idle while a configuration's last long runs and its faults ran alone.
# With every core for each configuration, twice as many runs as cores, most runs took 2.6 to 3 times
# as long as among eight (the clean-clone run of commit 82a7103, stopped), so the shares add up to
# about the cores: five eighths for the window, half for the coarse converter and one core for the
# drawn core. With three eighths the coarse converter took 6084 s and ran alone for its last 28
# minutes, against the window's 4408 s on five (clean-clone run of commit 4dd6fc3); the half has not
# been timed in a whole run yet. A run that leaves no exit status fails.
CORES := $(shell nproc)

test: layout cosim window-cells
	@rm -rf build/ci; mkdir -p build/ci; \
	( tclsh tests/all.tcl > build/ci/tests.log 2>&1; echo $$? > build/ci/tests.status ) & tests=$$!; \
	pids=; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in \
			notfa_window) jobs=$$(( $(CORES) * 5 / 8 ));; \
			notfa) jobs=$$(( $(CORES) / 2 ));; \
			*) jobs=1;; \
		esac; \
		[ $$jobs -ge 1 ] || jobs=1; \
		( start=$$(date +%s); \
		  $(SIGNOFF) run $$config -j $$jobs > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status; \
		  echo $$(( $$(date +%s) - start )) > build/ci/$$name.seconds ) & \
		pids="$$pids $$!"; \
	done; \
	status=0; \
	wait $$tests; \
	echo "== tclsh tests/all.tcl"; \
	cat build/ci/tests.log; \
	test "$$(cat build/ci/tests.status 2>/dev/null)" = 0 || { echo "== the tests did not end with exit status 0"; status=1; }; \
	set -- $$pids; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		wait $$1; shift; \
		echo "== signoff run $$config"; \
		cat build/ci/$$name.log; \
		test "$$(cat build/ci/$$name.status 2>/dev/null)" = 0 || { echo "== $$config did not end with exit status 0"; status=1; }; \
		echo "== $$config took $$(cat build/ci/$$name.seconds 2>/dev/null || echo unknown) s"; \
		tclsh scripts/bench_times.tcl build/signoff/$$name/spec || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	tclsh tests/all.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# CROSSINGS
# Not run by CI: every transistor bench once at the crossings of process against supply (the
# --at runs) and of transistors against passives (benches/crossings.toml), on the extracted core.
# A failing run is reported and the others go on.
CROSSING_BENCHES := conversion transfer step step_short decision offset headroom overrange powerdown
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),\
	signoff/notfa.toml:$(bench):ff_hot:vdd=1.71 signoff/notfa.toml:$(bench):ss_cold:vdd=1.89 \
	benches/crossings.toml:$(bench):ss_cold_res_low: benches/crossings.toml:$(bench):ff_hot_res_high: \
	benches/crossings.toml:$(bench):tt_res_high:)

crossings: layout
	@mkdir -p build/crossings
	@printf '%s\n' $(CROSSING_RUNS) | xargs -P $(JOBS) -I RUN sh -c '\
		run=RUN; IFS=:; set -- $$run; IFS=" "; out=build/crossings/$$2_$$3$${4:+_$${4#vdd=}}; \
		if $(SIGNOFF) sim $$1 $$2 --corner $$3 $${4:+--at $$4} --samples 0 --out $$out > $$out.log 2>&1; \
		then grep -E "^(row|$$2 )" $$out.log | cut -c1-400 | sed "s|^|$$3 $$4: |"; else echo "$$2 $$3 $$4: run failed, see $$out.log"; fi'

# SCHEMATIC ANALYSIS
# Not run by CI: device probes need the schematic's device names, which extraction renumbers.
saturation:
	for corner in tt ss_cold ss_hot ff_hot; do \
		$(SIGNOFF) sim benches/schematic.toml saturation --corner $$corner --schematic --out build/saturation/$$corner || exit 1; \
	done

chain:
	for corner in tt ss_cold; do \
		$(SIGNOFF) sim benches/schematic.toml chain --corner $$corner --schematic --out build/chain/$$corner || exit 1; \
	done

# OVERDRIVE SWEEP
# Not run by CI: the decision bench at every corner and overdrive, JOBS runs at a time. A run
# whose row is missed exits non-zero, so its status is ignored here and overdrive.tcl judges
# the logs, failing on any run that left none.
OVERDRIVE_CORNERS := tt ss_cold ss_hot ff_hot
OVERDRIVES := 0.01 0.015 0.02 0.03 0.04
OVERDRIVE_RUNS := $(foreach corner,$(OVERDRIVE_CORNERS),$(foreach value,$(OVERDRIVES),build/overdrive/$(corner)/$(value)/sim.log))

overdrive: layout
	rm -rf build/overdrive
	$(MAKE) --no-print-directory -j$(JOBS) $(OVERDRIVE_RUNS)
	tclsh scripts/overdrive.tcl build/overdrive "$(OVERDRIVE_CORNERS)" "$(OVERDRIVES)"

build/overdrive/%/sim.log:
	mkdir -p $(@D)
	-$(SIGNOFF) sim signoff/notfa.toml decision --corner $(patsubst %/,%,$(dir $*)) --at overdrive=$(notdir $*) --out $(@D)/run > $@ 2>&1

# SINE NEAR NYQUIST
# Not run by CI: the sine deck on the transistors (benches/sine.toml) and the model bench at every
# corner, JOBS runs at a time. A run whose row fails exits non-zero, so its status is ignored here
# and sine.tcl judges the logs, failing on any run that left no figure.
SINE_CORNERS := tt ss_cold ss_hot ff_hot
SINE_RUNS := $(foreach corner,$(SINE_CORNERS),build/sine/$(corner)/transistors.log build/sine/$(corner)/model.log)

sine: layout
	rm -rf build/sine
	$(MAKE) --no-print-directory -j$(JOBS) $(SINE_RUNS)
	tclsh scripts/sine.tcl build/sine "$(SINE_CORNERS)"

build/sine/%/transistors.log:
	mkdir -p $(@D)
	-$(SIGNOFF) sim benches/sine.toml sine --corner $* --out $(@D)/transistors > $@ 2>&1

build/sine/%/model.log:
	mkdir -p $(@D)
	-$(SIGNOFF) sim signoff/notfa.toml model --corner $* --out $(@D)/model > $@ 2>&1

clean:
	rm -rf build

# WINDOW OVER MISMATCH
# Not run by CI: the whole window converter, calibrated, over 8 fixed-seed mismatch samples at tt
# and ss_cold, the main bench and the ramp, JOBS runs at a time. A run whose rows fail exits
# non-zero, so its status is ignored here, and each run's table of rows is printed, failures too.
MISMATCH_RUNS := $(foreach corner,tt ss_cold,$(foreach bench,window window_ramp,build/window_mismatch/$(corner)/$(bench).log))

window-mismatch: cosim
	rm -rf build/window_mismatch
	$(MAKE) --no-print-directory -j$(JOBS) $(MISMATCH_RUNS)
	@for log in $(MISMATCH_RUNS); do echo "== $$log"; grep -E '^(row|window)' $$log || echo "no figures in $$log"; done

build/window_mismatch/%.log:
	mkdir -p $(@D)
	-$(SIGNOFF) sim signoff/notfa_window.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 8 --out $(basename $@) > $@ 2>&1
