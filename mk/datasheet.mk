# outside CI: the datasheet's table and plots from a sign-off run, for example make datasheet RUN=build/signoff/rieta
RUN ?= build/signoff/rieta
RUN_COMMAND ?= signoff run signoff/rieta.toml -j 2
NETWORK_RUN ?= build/datasheet/network

# the match bench's deck uses the leads' scale, which only --at defines for it
NETWORK_COMMAND = signoff sim scripts/datasheet.toml network --corner tt --samples 0 --at lead=1 -j 2 --out $(NETWORK_RUN)

.PHONY: datasheet datasheet-table datasheet-plots

datasheet: datasheet-table datasheet-plots

datasheet-table:
	$(PYTHON) -m scripts.datasheet_table $(RUN) --command "$(RUN_COMMAND)"

datasheet-plots: doc/figures/pa_core_layout.png $(NETWORK_RUN)/spec/values.csv
	$(PYTHON) -m scripts.datasheet_plots $(RUN) $(NETWORK_RUN) --command "$(RUN_COMMAND)" \
	  --network-command "$(NETWORK_COMMAND)"

$(NETWORK_RUN)/spec/values.csv: build/extracted/tx_pa_core.merged.spice circuits/rieta_tx.sp benches/match.py \
  scripts/datasheet.toml
	$(NETWORK_COMMAND)
