# Harmonic mixer: benches, records and sign-off

SHELL := /bin/bash
PYTHON ?= python3
SEED ?= 7
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: all rtl layout test unit signoff typ corners phasecold crossings nulls trim core model records twotone testmode flow tester clean

all: rtl layout

# Sequencer image for ngspice's d_cosim
rtl:
	$(MAKE) -C rtl

# Measurement code and whole sign-off, as CI runs them
# The sign-off run is timed, because its CPU time (user plus sys) is a figure of the design review.
test: rtl unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  time -p signoff run $$config || exit 1; \
	done

# Whole mixer at typical: gain, IIP3, I/Q phase and gain error, and IIP2 on the first mismatch sample
typ: rtl layout
	$(PYTHON) -m hmix.typ

# Every bench over process, supply and temperature with the fixed-seed mismatch samples
corners: rtl layout
	signoff sim signoff/hmix.toml top phase iip2 stress startup atest noise --out build/corners

# Phase error on 20 mismatch samples of fast dies at 2.7 V and -40 C, the crossing that sign-off holds on 4
phasecold: rtl layout
	signoff sim signoff/hmix.toml phase --corner ff_hot --at temp=-40 --samples 20 --out build/phasecold

# Shortest block benches at the supply, temperature and process crossings that sign-off leaves out
crossings: rtl
	$(PYTHON) benches/blocks/crossings.py run --dir build/crossings
	$(PYTHON) benches/blocks/crossings.py tables --dir build/crossings

# Every trim code on one mismatch sample at 27 C and 2.5 V
trim: rtl
	$(PYTHON) -m hmix.iip2 --trim --seed $(SEED) --dir build/trim/seed$(SEED)

# IM2 null of both channels at 27 C and 2.5 V on 12 mismatch samples at tt, from the iip2 bench's readings
# The temperature is given so that the rows at other temperatures also run at 27 C.
nulls: rtl layout
	signoff sim signoff/hmix.toml iip2 --corner tt --at temp=27 --samples 12 --out build/nulls
	$(PYTHON) -m hmix.iip2 --nulls build/nulls

# Drawn mixer slice into build/layout/mixslice.gds
layout:
	@echo "layout: drawing the slice into build/layout/mixslice.gds"
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mixslice.py

# Drawn mixer slice and its own sign-off (DRC, LVS, extraction and the trim reach row)
core: layout
	@echo "make core: signoff run signoff/core.toml"
	signoff run signoff/core.toml
	@echo "make core: done, report in build/signoff/core/report.json"

# Behavioural model fitted from block runs at typical and compared with the transistors on the gain record
model: rtl layout
	signoff sim signoff/hmix.toml model --corner tt --out build/model
	@echo "make model: fitted parameters, each with the block run it came from"
	@grep '^model:' build/model/spec/model/tt/command.log

# Long records on the model fitted by make model: linearity, trim search, two-tone IIP2 and the trim yield
records:
	$(PYTHON) -m hmix.records model --params build/model/spec/model/tt/parameters.json --dir build/records

# Two-tone IIP2 on the transistors at tt, sample 1 of make typ's iip2 run, at the codes given
SAMPLE1 := build/typ/iip2/spec/iip2/tt_sample_1
TWOTONE_CODES ?= 4,4
twotone:
	@test -f $(SAMPLE1)/header.spice || { echo "make twotone: run make typ first, for $(SAMPLE1)"; exit 2; }
	SIGNOFF_HEADER=$(abspath $(SAMPLE1))/header.spice SIGNOFF_NETLIST=$(abspath $(SAMPLE1))/cells.spice \
	  $(PYTHON) -m hmix.records transistor --codes $(TWOTONE_CODES) --dir build/records

# Icarus testbench of the test sequencer, reset test included
testmode:
	$(PYTHON) -m hmix.seq

# Kit's stock OpenROAD flow on the sequencer, slow and fast corners
flow:
	$(PYTHON) -m hmix.flow

# Tester procedure through ATEST on the transistors at typical, one mismatch sample
tester: rtl layout
	$(PYTHON) -m hmix.tester

clean:
	rm -rf build
