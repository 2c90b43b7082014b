# Datasheet plots and figure table from the sign-off run that make test leaves

.PHONY: plots

plots:
	@test -d build/signoff/mahsi/spec || { echo "plots: run make test first, no sign-off run in build/signoff/mahsi"; exit 1; }
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || { \
	  echo "plots: installing matplotlib"; $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib; }
	@echo "plots: step, gain and pole, wake-up from build/signoff/mahsi/spec"
	$(PYTHON) scripts/datasheet_plots.py --spec build/signoff/mahsi/spec --label "$(RUN_LABEL)"
	@echo "plots: figure table from build/signoff"
	$(PYTHON) scripts/datasheet_figures.py --run build/signoff --label "$(RUN_LABEL)" $(CONFIGS)

RUN_LABEL ?= the sign-off run of make test in this tree
