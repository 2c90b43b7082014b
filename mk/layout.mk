# Layouts: Magic scripts, and pictures for the datasheet

MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := ota input_cell feedback_cell
PICTURE_WIDTH := 800
PICTURE_LIMIT := 153600

.PHONY: layout pictures

build layout: $(LAYOUTS:%=build/layout/%.gds)

pictures: $(LAYOUTS:%=doc/img/%_layout.png)

# draw one block; a script that stops early leaves no GDS behind
build/layout/%.gds: layout/%.tcl layout/rows.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	@echo "drawing $* in Magic, log in $(@D)/$*.log"
	@cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	  </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@grep -q "^$*: wrote" $(@D)/$*.log && test -s $@ || \
	  { grep -i -B2 -A8 "error" $(@D)/$*.log | head -40; rm -f $@; echo "layout of $* failed"; exit 1; }
	@grep "^$*: " $(@D)/$*.log
	@klayout -zz -r layout/extblock.py -rd gds=$@ || { rm -f $@; exit 1; }

# picture of a drawn block, kept small for the datasheet
doc/img/%_layout.png: build/layout/%.gds layout/png.py
	@mkdir -p $(@D)
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ -rd width=$(PICTURE_WIDTH)
	@size=$$(stat -c %s $@); echo "$@: $$size bytes"; \
	  test $$size -le $(PICTURE_LIMIT) || { echo "$@ is over $(PICTURE_LIMIT) bytes"; rm -f $@; exit 1; }
