PYTHON ?= python3
SEQ_CELLS_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: seq test-measure

seq: build/rieta_seq.spice

# abc stalls when TMPDIR points elsewhere on these machines
build/rieta_seq.json: rtl/rieta_seq.sv scripts/synth_seq.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/rieta_seq.yosys.log -c scripts/synth_seq.tcl

build/rieta_seq.spice: build/rieta_seq.json scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py $< $(SEQ_CELLS_SPICE) $@

# the tests run on TEST_JOBS workers (pytest-xdist); they simulate nothing and share no files
TEST_JOBS ?= 8

test-measure:
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) $(wildcard tests/test_*.py)

# sequencer bench around the model, reset test and stock flow, each in its own folder under build
.PHONY: seq-bench seq-reset seq-flow

seq-bench: build/rieta_tx.osdi
	$(PYTHON) -m benches.seq_bench --out build/seq_bench

seq-reset: build/rieta_seq.json
	$(PYTHON) -m benches.seq_reset --out build/seq_reset

seq-flow:
	$(PYTHON) -m benches.seq_flow --out build/seq_flow
