# ------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of DELIS
# ------------------------------------------------------------------------------

SHELL    := /bin/bash
BUILD    := build
RTL      := rtl/calibration.sv rtl/calibration_cosim.sv
COSIM    := $(BUILD)/rtl/calibration_cosim.vvp
RECORDS  := $(BUILD)/records
CORNERS  := tt ss_cold ss_hot ff_hot

.PHONY: all rtl test signoff check guard reclose powerup clean

all: rtl

# ------------------------------------------------------------------------------
# Logic for d_cosim
# ------------------------------------------------------------------------------
rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: rtl
	tests/run

signoff: rtl
	signoff run signoff/delis.toml

check: test signoff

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
