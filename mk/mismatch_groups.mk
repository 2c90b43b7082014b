# Netlists and configurations with mismatch on one device group at a time

.PHONY: mismatch-groups

mismatch-groups: $(NETLISTS) $(DRAWN:%=build/extracted/%_merged.spice) build/controller/controller_cosim.spice
	@echo "mismatch-groups: netlists in build/mismatch_groups"
	$(PYTHON) scripts/mismatch_groups.py --schematic $(NETLISTS) \
	  --extracted $(DRAWN:%=build/extracted/%_merged.spice) --out build/mismatch_groups
