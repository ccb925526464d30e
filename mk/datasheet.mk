# outside CI: the datasheet's table and plots from a sign-off run, for example make datasheet RUN=build/signoff/rieta
RUN ?= build/signoff/rieta
RUN_COMMAND ?= signoff run signoff/rieta.toml

.PHONY: datasheet datasheet-table datasheet-plots

datasheet: datasheet-table datasheet-plots

datasheet-table:
	$(PYTHON) -m scripts.datasheet_table $(RUN) --command "$(RUN_COMMAND)"

datasheet-plots: doc/figures/pa_core_layout.png
	$(PYTHON) -m scripts.datasheet_plots $(RUN) --command "$(RUN_COMMAND)"
