BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_SO  := $(COSIM_DIR)/puf_seq_cosim.so
SEQ_SRC   := rtl/puf_seq_cosim.v rtl/puf_seq.sv
VL_FLAGS  := --top-module puf_seq_cosim -Wall
PYTHON    ?= python3

.PHONY: all tables cosim extract lint test check read key window budget coupling crossings clean

all: tables cosim layout

# SEQUENCER CO-SIMULATION
cosim: $(COSIM_SO)

# vlnggen exits 0 even when Verilator fails, so the library itself is checked.
# It writes into the current folder and names the library after the first file.
$(COSIM_SO): $(SEQ_SRC) Makefile
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- $(VL_FLAGS) $(abspath $(SEQ_SRC)) </dev/null >vlnggen.log 2>&1 || true
	@test -s $@ || { tail -30 $(COSIM_DIR)/vlnggen.log; echo "make cosim: $@ was not built, see $(COSIM_DIR)/vlnggen.log"; exit 1; }

# GM/ID TABLES
tables: $(BUILD)/gmid/nfet_01v8_tt.csv

$(BUILD)/gmid/nfet_01v8_tt.csv: design/gmid.py design/kit.py
	$(PYTHON) design/gmid.py >/dev/null

# RUN SETTINGS
# checked while the Makefile is read, so a wrong value stops before anything is built
SEED_VALUE  := $(or $(SEED),1)
RANGE_VALUE := $(or $(RANGE),fast)
FAST_VALUE  := $(or $(FAST),1)
without_digits = $(subst 0,,$(subst 1,,$(subst 2,,$(subst 3,,$(subst 4,,$(subst 5,,$(subst 6,,$(subst 7,,$(subst 8,,$(subst 9,,$(1)))))))))))

ifneq ($(filter read key,$(MAKECMDGOALS)),)
ifneq ($(or $(call without_digits,$(SEED_VALUE)),$(filter-out 1,$(words $(SEED_VALUE)))),)
$(error make $(firstword $(filter read key,$(MAKECMDGOALS))): SEED must be a whole number, not '$(SEED)')
endif
endif
ifneq ($(filter read,$(MAKECMDGOALS)),)
ifneq ($(words $(RANGE_VALUE)) $(filter fast lp,$(RANGE_VALUE)),1 $(RANGE_VALUE))
$(error make read: RANGE must be fast or lp, not '$(RANGE)')
endif
endif
ifneq ($(filter key,$(MAKECMDGOALS)),)
ifneq ($(words $(FAST_VALUE)) $(filter 0 1,$(FAST_VALUE)),1 $(FAST_VALUE))
$(error make key: FAST must be 1 (fast range) or 0 (LP), not '$(FAST)')
endif
endif

# DESIGN RUNS
# the whole macro and the sequencer read one sample's key at tt: make read SEED=1 RANGE=fast
read: cosim extract
	$(PYTHON) design/read_key.py --seed $(SEED_VALUE) --range $(RANGE_VALUE)

key: extract
	$(PYTHON) benches/key.py --corner tt --seed $(SEED_VALUE) --fast $(FAST_VALUE) --core $(BUILD)/extracted/puf_core.spice

budget: extract
	$(PYTHON) design/residual_budget.py

# share of the residual without mismatch that each group of extracted capacitors makes
coupling: extract
	$(PYTHON) design/coupling_budget.py

crossings: extract
	$(PYTHON) design/crossings.py

# the window deck simulates the schematics alone
window:
	$(PYTHON) design/vy_window.py

# DATASHEET
# results table and plots from one sign-off output: make plots RUN="CI run of commit 1234567"
.PHONY: plots
plots:
	@test -n "$(RUN)" || { echo "make plots: give RUN=\"CI run of commit ...\""; exit 1; }
	@test -d "$(or $(SIGNOFF),build/signoff)" || { echo "make plots: no sign-off output in $(or $(SIGNOFF),build/signoff); give SIGNOFF=FOLDER of a sign-off run (make check writes build/signoff)"; exit 1; }
	$(PYTHON) design/results_table.py $(or $(SIGNOFF),build/signoff) --run "$(RUN)"
	$(PYTHON) design/plots.py $(or $(SIGNOFF),build/signoff) --run "$(RUN)"

# LAYOUT
.PHONY: layout layout_png
layout: $(BUILD)/gds/puf_core.gds

$(BUILD)/gds/puf_core.gds: layout/puf_core.py spice/puf_core.sp
	$(PYTHON) layout/puf_core.py spice/puf_core.sp $@

# the layout picture in doc/ is made by this target and committed
layout_png: $(BUILD)/gds/puf_core.gds
	@$${PYTHON_EXE:-python3} -c "import klayout.db" || { echo "make layout_png: $${PYTHON_EXE:-python3} has no klayout module; set PYTHON_EXE"; exit 1; }
	$${PYTHON_EXE:-python3} layout/render_png.py $< doc/puf_core_layout.png 300 960 $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

extract: $(BUILD)/extracted/puf_core.spice

$(BUILD)/extracted/puf_core.spice: $(BUILD)/gds/puf_core.gds spice/puf_core.sp
	signoff extract signoff/puf_core.toml puf_core

# CHECKS
lint:
	verilator --lint-only -Wall --top-module puf_seq_cosim $(SEQ_SRC)
	verilator --lint-only -Wall rtl/puf_seq.sv

test: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ is run, and each must end in PASS or OPEN
check: test
	@failed=0; for config in signoff/puf16.toml signoff/puf_core.toml signoff/crossings.toml; do \
	  signoff run $$config || failed=1; \
	done; \
	echo "== residual offset by corner and range"; \
	$(PYTHON) design/results_table.py build/signoff --spread || failed=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$failed

clean:
	rm -rf $(BUILD)
