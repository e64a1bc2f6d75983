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

.PHONY: all rtl layout extracted rules test signoff check guard model logic flow reclose powerup crossings mismatch drift plots clean

all: rtl extracted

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

# The kit's PCell library writes and deletes a fixed file in the temporary
# folder, so two drawings at once (signoff builds both faults together) race.
$(GDS) &: layout/draw.py
	mkdir -p $(BUILD)/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/draw.py; status=$$?; rm -rf $$tmp; exit $$status

# footer and header extraction with parallel fingers merged
MERGED := $(BUILD)/extracted/footer_merged.spice $(BUILD)/extracted/header_merged.spice

extracted: $(MERGED)

# signoff extract refuses a configuration whose extracted file is not there
# yet, so it reads drawn.toml without the two [[cell]] entries that name one.
$(MERGED) &: $(GDS) layout/merge_fingers.py cells/footer.sp cells/header.sp signoff/drawn.toml
	mkdir -p $(BUILD)/extracted
	awk 'BEGIN { RS = ""; ORS = "\n\n" } !/extracted *=/' signoff/drawn.toml > $(BUILD)/extracted/raw.toml
	signoff extract $(BUILD)/extracted/raw.toml footer header
	python3 layout/merge_fingers.py $(BUILD)/extracted/footer.spice $(BUILD)/extracted/footer_merged.spice
	python3 layout/merge_fingers.py $(BUILD)/extracted/header.spice $(BUILD)/extracted/header_merged.spice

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
signoff: rtl extracted
	status=0; \
	signoff run signoff/drawn.toml || status=1; \
	signoff run signoff/delis.toml || status=1; \
	exit $$status

check: test rules signoff

# main job: the guard bench at typical
guard: rtl extracted
	signoff sim signoff/delis.toml guard --corner tt

# model against the transistors at typical
model: rtl extracted
	signoff sim signoff/delis.toml model --corner tt

# Icarus benches of the calibration logic, around the behavioural guard and
# around the real-number model
logic:
	bash tests/logic.sh signoff

# calibration logic through the stock OpenROAD flow
flow:
	bash flow/run.sh

# ------------------------------------------------------------------------------
# Recorded benches
# ------------------------------------------------------------------------------
# These benches have no rows. Their figures are printed per corner into
# build/records, and doc/design_review.rst quotes them.
$(RECORDS)/records.toml: signoff/delis.toml
	mkdir -p $(RECORDS)
	tmp=$@.$$$$; \
	{ printf 'name = "records"\n'; \
	  cat signoff/delis.toml; \
	  printf '\n[[bench]]\nname = "reclose"\ndeck = "benches/reclose.sp"\n'; \
	  printf '\n[[bench]]\nname = "powerup"\ndeck = "benches/powerup.sp"\n'; \
	  printf '\n[[bench]]\nname = "comparator"\ndeck = "benches/comparator.sp"\n'; \
	  printf 'may_fail = ["rise_two", "fall_two", "t_up"]\n'; \
	  printf '\n[[bench]]\nname = "drift"\ndeck = "benches/drift.sp"\n'; } > $$tmp && mv $$tmp $@

reclose: $(RECORDS)/records.toml
	for corner in $(CORNERS); do \
	  signoff sim $< reclose --corner $$corner; \
	  signoff sim $< reclose --corner $$corner --at workload=1; \
	done 2>&1 | tee $(RECORDS)/reclose.txt

powerup: $(RECORDS)/records.toml rtl
	for corner in ss_cold ff_hot; do \
	  signoff sim $< powerup --corner $$corner; \
	done 2>&1 | tee $(RECORDS)/powerup.txt

# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------
# Process, parasitics and temperature crossed beyond the corners of the
# specification, with the shortest bench of each block. ss_cold runs with them.
CROSSINGS := ss_cold ff_hot_low ss_bcs_hot ff_wcs_cold
CROSSED   := loop load comparator reclose powerup scr idle
SIMJOBS   ?= 2

# name, process, vdd, temp, res cap and hbt, vdd_core
crossing = printf '\n[[corner]]\nname    = "%s"\nprocess = "%s"\nvdd     = %s\ntemp    = %s\nres     = "%s"\ncap     = "%s"\nhbt     = "%s"\nparams  = {vdd_core = %s, vref = 1.2}\n' $(1) $(2) $(3) $(4) $(5) $(5) $(5) $(6) >> $@

$(RECORDS)/crossings.toml: $(RECORDS)/records.toml
	sed '1s/^name = "records"$$/name = "crossings"/' $< > $@
	$(call crossing,ff_hot_low,ff,3.0,125,bcs,1.08)
	$(call crossing,ss_bcs_hot,ss,3.0,125,bcs,1.08)
	$(call crossing,ff_wcs_cold,ff,3.6,-40,wcs,1.32)
	signoff validate $@

# Each bench and corner runs once without mismatch, SIMJOBS at a time, into
# its own log; crossings.txt joins the logs in a fixed order.
crossings: $(RECORDS)/crossings.toml rtl extracted
	mkdir -p $(RECORDS)/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSED); do echo $$bench $$corner; done; done | \
	  xargs -P $(SIMJOBS) -n 2 sh -c 'signoff sim $(RECORDS)/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out $(BUILD)/signoff/crossings/$$0-$$1 > $(RECORDS)/crossings/$$0-$$1.txt 2>&1; \
	    echo "exit $$?" >> $(RECORDS)/crossings/$$0-$$1.txt'
	for corner in $(CROSSINGS); do for bench in $(CROSSED); do \
	  cat $(RECORDS)/crossings/$$bench-$$corner.txt; done; done > $(RECORDS)/crossings.txt

# ------------------------------------------------------------------------------
# Mismatch of the trip
# ------------------------------------------------------------------------------
# The 20 fixed seeds of the sign-off's mismatch rows, at tt, ss_hot and ff_hot.
# A trip run takes about 3 minutes.
MISMATCH := tt ss_hot ff_hot

mismatch: $(RECORDS)/records.toml rtl extracted
	for corner in $(MISMATCH); do \
	  signoff sim $< trip --corner $$corner --samples 20 -j $(SIMJOBS) \
	    --out $(BUILD)/signoff/mismatch/$$corner; \
	done 2>&1 | tee $(RECORDS)/mismatch.txt

# ------------------------------------------------------------------------------
# Drift of the calibrated code
# ------------------------------------------------------------------------------
# The code that the trip bench calibrates at one corner runs the boot workload
# at another as a fixed code: the code of ss_cold at ss_hot, and that of tt at
# ff_hot. drift.txt names the run that gave each code. A run that gives no
# code or no count is recorded and fails the target.
DRIFT := ss_cold:ss_hot tt:ff_hot

drift: $(RECORDS)/records.toml rtl extracted
	( status=0; \
	  for pair in $(DRIFT); do \
	    source=$${pair%%:*}; target=$${pair##*:}; \
	    out=$(BUILD)/signoff/drift/trip_$$source; \
	    signoff sim $< trip --corner $$source --samples 0 --out $$out; \
	    code=$$(sed -n 's/^cal_code = \([0-9][0-9]*\)$$/\1/p' $$out/spec/trip/$$source/run.log); \
	    if [ -z "$$code" ]; then \
	      echo "drift: the trip bench at $$source gave no calibrated code ($$out)"; status=1; continue; \
	    fi; \
	    echo "drift: code $$code from the trip bench at $$source ($$out), applied at $$target"; \
	    signoff sim $< drift --corner $$target --samples 0 --at code=$$code \
	      --out $(BUILD)/signoff/drift/drift_$$target || status=1; \
	  done; exit $$status ) 2>&1 | tee $(RECORDS)/drift.txt; \
	exit $${PIPESTATUS[0]}

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# The plot benches run at tt on the extracted core and header, and
# doc/plot_datasheet.py draws the PNGs of doc/ from their data. matplotlib is
# pinned in a venv of its own under build/.
PLOTS      := event calibration threshold drop
PLOT_VENV  := $(BUILD)/plots/venv
MATPLOTLIB := matplotlib==3.9.2

$(BUILD)/plots/plots.toml: signoff/delis.toml
	mkdir -p $(dir $@)
	printf 'name = "plots"\n' > $@
	cat signoff/delis.toml >> $@
	for bench in $(PLOTS); do \
	  printf '\n[[bench]]\nname = "plot_%s"\ndeck = "benches/plots/%s.sp"\n' $$bench $$bench >> $@; \
	done
	signoff validate $@

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet $(MATPLOTLIB)

plots: $(BUILD)/plots/plots.toml $(PLOT_VENV)/bin/python rtl extracted
	for bench in $(PLOTS); do \
	  signoff sim $< plot_$$bench --corner tt --samples 0 --out $(BUILD)/signoff/plots/plot_$$bench || exit 1; \
	done
	$(PLOT_VENV)/bin/python doc/plot_datasheet.py $(BUILD)/signoff/plots

clean:
	rm -rf $(BUILD)
