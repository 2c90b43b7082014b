# Extracted netlists of the drawn blocks for the whole filter

DRAWN := ota input_cell feedback_cell mocd

.PHONY: extracted

build extracted: $(DRAWN:%=build/extracted/%_merged.spice)

# extract one drawn block, then merge its fingers
build/extracted/%_merged.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml scripts/merge_fingers.py
	@echo "extracting $* from its layout"
	@signoff extract signoff/$*.toml $* >build/extracted_$*.log 2>&1 || { cat build/extracted_$*.log; exit 1; }
	@test -s build/extracted/$*.spice || { echo "no extracted netlist of $*"; exit 1; }
	@python3 scripts/merge_fingers.py build/extracted/$*.spice $@
