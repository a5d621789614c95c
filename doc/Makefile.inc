# ==================================================================================================
# doc/Makefile.inc : datasheet plots and results tables
# ==================================================================================================
PLOTS_VENV := build/plots-venv
RUN        ?= build/signoff/rubringamp
LABEL      ?=

.PHONY: plots

# the plots and tables name their run: LABEL (for example "CI run of commit 8da4ed7"), else RUN's path
plots: $(PLOTS_VENV)/ready
	$(PLOTS_VENV)/bin/python doc/plots.py --datasheet doc/datasheet.md $(if $(LABEL),--label "$(LABEL)") $(RUN)

$(PLOTS_VENV)/ready:
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install -q numpy==2.4.6 matplotlib==3.11.2
	touch $@
