# puf16 top-level Makefile (small for now). Everything is built under build/.
#   make cosim   puf_seq for ngspice d_cosim: build/cosim/puf_seq_cosim.so (Verilator 5 via ngspice vlnggen)
#   make lint    Verilator lint of the sequencer and its wrapper
#   make test    pytest of the sequencer co-simulation and the read figures

BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_SO  := $(COSIM_DIR)/puf_seq_cosim.so
SEQ_SRC   := rtl/puf_seq_cosim.v rtl/puf_seq.sv
VL_FLAGS  := --top-module puf_seq_cosim -Wall
PYTHON    ?= python3

.PHONY: cosim lint test clean

cosim: $(COSIM_SO)

# vlnggen names the library after the first .v file and works in the current
# directory; it exits 0 even when Verilator fails, so the library is checked.
$(COSIM_SO): $(SEQ_SRC) Makefile
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- $(VL_FLAGS) $(abspath $(SEQ_SRC)) </dev/null >vlnggen.log 2>&1 || true
	@test -s $@ || { tail -30 $(COSIM_DIR)/vlnggen.log; echo "make cosim: $@ was not built, see $(COSIM_DIR)/vlnggen.log"; exit 1; }

lint:
	verilator --lint-only -Wall --top-module puf_seq_cosim $(SEQ_SRC)
	verilator --lint-only -Wall rtl/puf_seq.sv

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
