# Harmonic mixer: benches, records and sign-off

SHELL := /bin/bash
PYTHON ?= python3
SEED ?= 7
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: all rtl test unit signoff typ corners trim core model testmode clean

all: rtl

# Sequencer image for ngspice's d_cosim
rtl:
	$(MAKE) -C rtl

# Measurement code and whole sign-off, as CI runs them
# The sign-off run is timed, because its CPU time (user plus sys) is a figure of the design review.
test: rtl unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  time -p signoff run $$config || exit 1; \
	done

# Whole mixer at typical: gain, IIP3, I/Q phase and gain error, then IIP2 on the first mismatch sample
typ: rtl
	signoff sim signoff/hmix.toml top phase --corner tt --samples 0 --out build/typ
	$(PYTHON) -m hmix.iip2 --corner tt --seed 1 --dir build/typ/iip2

# Every bench over process, supply and temperature with the fixed-seed mismatch samples
corners: rtl
	signoff sim signoff/hmix.toml top phase iip2 stress noise --out build/corners

# Every trim code on one mismatch sample at 27 C and 2.5 V
trim: rtl
	$(PYTHON) -m hmix.iip2 --trim --seed $(SEED) --dir build/trim/seed$(SEED)

core model testmode:
	@echo "make $@: not built yet; it comes with the next step of the design (see signoff/pending)"
	@exit 2

clean:
	rm -rf build
