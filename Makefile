# ------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of DELIS
# ------------------------------------------------------------------------------

SHELL    := /bin/bash
BUILD    := build
RTL      := rtl/calibration.sv rtl/calibration_cosim.sv
COSIM    := $(BUILD)/rtl/calibration_cosim.vvp
RECORDS  := $(BUILD)/records
CORNERS  := tt ss_cold ss_hot ff_hot
DRAWN    := footer header ota converter comparator
GDS      := $(DRAWN:%=$(BUILD)/gds/%.gds)

PYTHON_EXE   ?= /opt/eda/bin/python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHON_EXE KLAYOUT_PATH

.PHONY: all rtl layout rules test signoff check guard reclose powerup crossings mismatch clean

all: rtl layout

# ------------------------------------------------------------------------------
# Logic for d_cosim
# ------------------------------------------------------------------------------
rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout: $(GDS)

$(GDS) &: layout/draw.py
	mkdir -p $(BUILD)/gds
	$(PYTHON_EXE) layout/draw.py

# own measures of LU.b and the wide-metal spacing rules
rules: layout
	$(PYTHON_EXE) layout/rules/latchup_ties.py $(GDS)
	$(PYTHON_EXE) layout/rules/wide_metal.py $(GDS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: rtl
	tests/run

# The drawn blocks first, because the whole circuit runs on their extraction.
# Both run even when the first fails, so each verdict is printed.
signoff: rtl layout
	status=0; \
	signoff run signoff/drawn.toml || status=1; \
	signoff run signoff/delis.toml || status=1; \
	exit $$status

check: test rules signoff

# main job: the guard bench at typical
guard: rtl
	signoff sim signoff/delis.toml guard --corner tt

# ------------------------------------------------------------------------------
# Recorded benches
# ------------------------------------------------------------------------------
# These benches have no rows. Their figures are printed per corner into
# build/records, and doc/design_review.rst quotes them.
$(RECORDS)/records.toml: signoff/delis.toml
	mkdir -p $(RECORDS)
	printf 'name = "records"\n' > $@
	cat signoff/delis.toml >> $@
	printf '\n[[bench]]\nname = "reclose"\ndeck = "benches/reclose.sp"\n' >> $@
	printf '\n[[bench]]\nname = "powerup"\ndeck = "benches/powerup.sp"\n' >> $@

reclose: $(RECORDS)/records.toml
	for corner in $(CORNERS); do \
	  signoff sim $< reclose --corner $$corner; \
	  signoff sim $< reclose --corner $$corner --at workload=1; \
	done 2>&1 | tee $(RECORDS)/reclose.txt

powerup: $(RECORDS)/records.toml rtl
	for corner in ss_cold ff_hot; do \
	  signoff sim $< powerup --corner $$corner; \
	done 2>&1 | tee $(RECORDS)/powerup.txt

clean:
	rm -rf $(BUILD)
