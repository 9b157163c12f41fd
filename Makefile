SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all conversion test unit pending crossings clean

all: conversion

# MAIN JOB
conversion:
	$(SIGNOFF) sim signoff/notfa.toml conversion --corner tt

# TESTS
test: unit
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config || status=1; \
		echo "== $$config took $$(( $$(date +%s) - start )) s"; \
		tclsh scripts/bench_times.tcl build/signoff/$$(basename $$config .toml)/spec || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	tclsh tests/all.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# CROSSINGS
# Not run by CI: process against supply (the --at runs) and transistors against passives
# (benches/crossings.toml), once before the corners are closed.
crossings:
	for bench in conversion offset headroom; do \
		$(SIGNOFF) sim signoff/notfa.toml $$bench --corner ff_hot --at vdd=1.71 --samples 0 || exit 1; \
		$(SIGNOFF) sim signoff/notfa.toml $$bench --corner ss_cold --at vdd=1.89 --samples 0 || exit 1; \
		$(SIGNOFF) sim benches/crossings.toml $$bench || exit 1; \
	done

clean:
	rm -rf build
