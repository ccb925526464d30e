# outside CI: the datasheet's table and plots from a sign-off run, for example make datasheet RUN=build/signoff/rieta
# no row uses the match bench, so the sign-off run leaves it out and it runs here on its own
RUN ?= build/signoff/rieta
RUN_COMMAND ?= signoff run signoff/rieta.toml
MATCH_RUN ?= build/datasheet/match
MATCH_COMMAND = signoff sim signoff/rieta.toml match --corner tt --samples 0 -j 1 --out $(MATCH_RUN)

.PHONY: datasheet datasheet-table datasheet-plots

datasheet: datasheet-table datasheet-plots

datasheet-table:
	$(PYTHON) -m scripts.datasheet_table $(RUN) --command "$(RUN_COMMAND)"

datasheet-plots: doc/figures/pa_core_layout.png $(MATCH_RUN)/spec/values.csv
	$(PYTHON) -m scripts.datasheet_plots $(RUN) $(MATCH_RUN) --command "$(RUN_COMMAND)" \
	  --match-command "$(MATCH_COMMAND)"

$(MATCH_RUN)/spec/values.csv: build/extracted/tx_pa_core.merged.spice circuits/rieta_tx.sp benches/match.py \
  benches/sweep.py signoff/rieta.toml
	$(MATCH_COMMAND)
