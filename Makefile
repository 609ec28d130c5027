BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_SO  := $(COSIM_DIR)/puf_seq_cosim.so
SEQ_SRC   := rtl/puf_seq_cosim.v rtl/puf_seq.sv
VL_FLAGS  := --top-module puf_seq_cosim -Wall
PYTHON    ?= python3

.PHONY: all tables cosim lint test check key window clean

all: tables cosim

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

# DESIGN RUNS
key: all
	$(PYTHON) benches/key.py --corner tt --seed $(or $(SEED),1) --fast $(or $(FAST),1)

window: all
	$(PYTHON) design/vy_window.py

# CHECKS
lint:
	verilator --lint-only -Wall --top-module puf_seq_cosim $(SEQ_SRC)
	verilator --lint-only -Wall rtl/puf_seq.sv

test: all
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/puf16.toml
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
