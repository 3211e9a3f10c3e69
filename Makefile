# SG13G2 bandgap reference
PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
# Python with the klayout module, for the layout script and its rules
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all rtl layout extract layout-rules layout-picture test signoff pending check main logic flow crossings startup-mismatch start-mismatch model-offsets model-yield top-variants clean

all: rtl

rtl: cells/bgr_trim.sp $(BUILD)/bgr_ctrl.vvp extract

# The trim chain and its tap tree are typed out by their generator
cells/bgr_trim.sp: cells/gen_trim.py
	$(PYTHON) cells/gen_trim.py

# Drawn core, built from its script on every run. The kit's PCell library writes and deletes
# fixed file names in the temporary folder as it loads, so two builds at once (sign-off builds
# its faults in parallel) each get their own.
layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make layout: PYTHON_EXE names no Python with klayout" >&2; exit 1; }
	mkdir -p $(BUILD)/pycache $(BUILD)/tmp
	PYTHONPYCACHEPREFIX=$(BUILD)/pycache TMPDIR=$(abspath $(BUILD)/tmp) $(KLAYOUT_PYTHON) layout/bgr_core.py

# Extracted netlist of the drawn core, with the npn units' self-heating off as in the schematic
extract: layout
	$(SIGNOFF) extract layout/extract.toml bgr_kuijk
	$(PYTHON) layout/extracted.py $(BUILD)/extracted/bgr_kuijk.spice $(BUILD)/layout/bgr_kuijk.extracted.spice

# doc/layout.png, committed
layout-picture: layout
	PYTHONPYCACHEPREFIX=$(BUILD)/pycache $(KLAYOUT_PYTHON) layout/picture.py $(BUILD)/layout/bgr_kuijk.gds doc/layout.png

# Our own count of LU.b and the wide-metal spacing rules on the drawn core
layout-rules: layout
	PYTHONPYCACHEPREFIX=$(BUILD)/pycache $(KLAYOUT_PYTHON) layout/rules.py $(BUILD)/layout/bgr_kuijk.gds

$(BUILD)/bgr_ctrl.vvp: rtl/bgr_ctrl.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

test: layout
	$(PYTHON) -m pytest -q tests

logic: rtl
	bash tests/logic/run_logic.sh

# bgr_ctrl through the stock OpenROAD flow to detailed routing, timed after routing; work in build/flow
flow:
	bash flow/run.sh

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Unit tests, the whole sign-off, then what is still open
check: rtl layout-rules
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	  $(MAKE) --no-print-directory pending; exit $$status

# Typical corner, whole circuit with the control logic: VREF and its trim
main: rtl
	$(SIGNOFF) sim signoff/bgr.toml top --corner tt
	$(SIGNOFF) sim signoff/bgr.toml tc --corner tt --samples 0

# The short whole-circuit benches at the crossings of the ranges that CI's corners leave out.
# Not part of CI; its log is recorded in doc/design_notes.rst.
CROSSINGS := ss_cold_high ff_hot_low ff_wcs ss_bcs
CROSSING_BENCHES := psrr trim testload stability

crossings: rtl
	mkdir -p $(BUILD)/crossings && rm -f $(BUILD)/crossings/crossings.log
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings/bgr_crossings.toml $$bench --corner $$corner \
	    >> $(BUILD)/crossings/crossings.log 2>&1 || status=1; \
	done; done; cat $(BUILD)/crossings/crossings.log; exit $$status

# Whole-circuit start-up after the 10 us ramp over the fixed-seed mismatch set at tt, outside CI
# (about 30 runs of a minute each); its result goes in the design notes.
startup-mismatch: rtl
	$(SIGNOFF) sim signoff/bgr.toml startup --corner tt --samples 30 --at tramp=1e-05 -j 2 \
	  --out $(BUILD)/signoff/startup_mismatch

# Start from power-down (EN rising at a steady VDD) over the fixed-seed mismatch set at tt and
# ss_cold, outside CI (60 runs of about a minute each). Every sample's figures or failure is kept in
# the log; values.csv and table.md sit beside it.
start-mismatch: rtl
	mkdir -p $(BUILD)/start_mismatch
	@status=0; $(SIGNOFF) sim signoff/bgr.toml start --corner tt,ss_cold --samples 30 --at tvdd=0 -j 2 \
	  --out $(BUILD)/start_mismatch/runs > $(BUILD)/start_mismatch/start_mismatch.log 2>&1 || status=1; \
	  cat $(BUILD)/start_mismatch/start_mismatch.log; exit $$status

# Offsets that the model's yield draws: 30 fixed-seed mismatch samples at tt of the Kuijk op-amp
# in the closed core, and of the summer with buffer and the V-to-I. Not part of CI.
model-offsets: rtl
	$(SIGNOFF) sim signoff/bgr.toml offsets_core --corner tt --samples 30 -j 2 --out $(BUILD)/offsets_core
	$(SIGNOFF) sim signoff/bgr.toml offsets_summer --corner tt --samples 30 -j 2 --out $(BUILD)/offsets_summer

# Yield of the trim on the model at tt: the model bench's block runs, then 10,000 fixed-seed draws
# of the offsets and npn areas through the fitted model. Not part of CI; its result is in the datasheet.
model-yield: rtl
	$(SIGNOFF) sim signoff/bgr.toml model --corner tt --out $(BUILD)/model_yield
	$(PYTHON) benches/model_yield.py $(BUILD)/model_yield/spec/model/tt

# Whole-circuit start-up in the pin orders that run past 1 ms, at trim code +8 with CLK at 1 MHz:
# VDDL 1 ms late (order 1), RST_N held low (order 2) and VDDL and RST_N early (order 3). CI runs
# order 0, VDDL absent. Not part of CI; its log is recorded in doc/design_notes.rst.
VARIANT_CORNERS ?= tt,ss_cold,ff_hot

top-variants: rtl
	@status=0; $(SIGNOFF) sim signoff/bgr.toml sequence_long --corner $(VARIANT_CORNERS) --at order=1,2,3 -j 2 \
	  --out $(BUILD)/top_variants > $(BUILD)/top_variants.log 2>&1 || status=1; \
	  cat $(BUILD)/top_variants.log; exit $$status

clean:
	rm -rf $(BUILD)
