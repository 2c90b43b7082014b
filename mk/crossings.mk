# Loop margins and start-up at the crossings of process, supply, temperature and passives

CROSSINGS := ff_hot_low ss_cold_bcs ff_hot_wcs ff_cold
CROSSING_BENCHES := stability startup
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.txt))

.PHONY: crossings

crossings: $(CROSSING_RUNS)
	@echo "crossings: figures in build/crossings"
	@grep -H -E '_deg =|_us =' $^ | sed 's|build/crossings/||'

# run one bench at one crossing, on the drawn blocks' extracted netlists as in the sign-off
build/crossings/%.txt: $(NETLISTS) $(DRAWN:%=build/extracted/%_merged.spice)
	@mkdir -p $(@D)
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	  echo "crossings: $$bench at $$corner"; \
	  VIEWS=extracted scripts/run_deck benches/$$bench.sp $$corner build/crossings/$* > $@.part && \
	  if [ $$bench = startup ]; then \
	    $(PYTHON) scripts/measure.py startup --deck build/crossings/$*/run.sp --dir build/crossings/$* >> $@.part; \
	  fi && \
	  grep -h 'CPU\|time' build/crossings/$*/run.log | tail -1 >> $@.part && mv $@.part $@
