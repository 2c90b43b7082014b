# MOCD layout and its datasheet picture

MOCD_MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
MOCD_LAYERS := $(KIT)/libs.tech/klayout/tech/sg13g2.lyp
MOCD_PICTURE_LIMIT := 153600

.PHONY: layout-mocd picture-mocd

build layout-mocd: build/layout/mocd.mag

pictures picture-mocd: doc/img/mocd_layout.png

# Magic returns to its prompt after a Tcl error, so success is read from the log.
build/layout/mocd.gds: layout/mocd.tcl
	@mkdir -p $(@D)
	@rm -f $@ build/layout/mocd.mag
	@echo "drawing the MOCD in Magic, log in build/layout/mocd.log"
	@magic -dnull -noconsole -rcfile $(MOCD_MAGICRC) layout/mocd.tcl </dev/null >build/layout/mocd.log 2>&1 || true
	@grep -E '^(drawing|assigning|array buses|bounding|wrote)' build/layout/mocd.log
	@grep -q '^wrote ' build/layout/mocd.log && test -s $@ && test -s build/layout/mocd.mag || \
	  { echo "the MOCD layout script failed:"; tail -20 build/layout/mocd.log; rm -f $@; exit 1; }

build/layout/mocd.mag: build/layout/mocd.gds ;

doc/img/mocd_layout.png: build/layout/mocd.gds layout/mocd_picture.py
	@mkdir -p $(@D)
	@echo "drawing $@ from the GDS in KLayout"
	@klayout -zz -r layout/mocd_picture.py -rd gds=$< -rd layers=$(MOCD_LAYERS) -rd png=$@
	@size=$$(stat -c %s $@); echo "$@: $$size bytes"; \
	  test $$size -le $(MOCD_PICTURE_LIMIT) || { echo "$@ is over $(MOCD_PICTURE_LIMIT) bytes"; rm -f $@; exit 1; }
