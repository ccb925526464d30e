LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout extract

layout: build/layout/tx_pa_core.gds

build/layout/tx_pa_core.gds: layout/pa_core.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/pa_core.py $@

# magic writes every finger as a device; the merged copy is what the benches simulate
extract: build/extracted/tx_pa_core.merged.spice

build/extracted/tx_pa_core.merged.spice: build/layout/tx_pa_core.gds circuits/tx_pa_core.sp scripts/merge_fingers.py
	signoff extract layout/magic.toml tx_pa_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/tx_pa_core.spice circuits/tx_pa_core.sp $@

doc/figures/pa_core_layout.png: build/layout/tx_pa_core.gds layout/plot.py
	mkdir -p doc/figures
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@
