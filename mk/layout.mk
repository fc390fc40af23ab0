# drawn blocks: one Magic script each, layout written under build/layout
LAYOUT_CELLS := cap_array preamp latch
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic exits 0 after a Tcl error in batch mode, so its log is searched for the
# parser's error and for draw_block's own message, and the old layout is removed
# first so that a failed rebuild never leaves it in place.
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	@$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 && ! grep -qE '^(Error parsing|layout $*:)' build/layout/$*.log \
	  || { tail -n 20 build/layout/$*.log; rm -f $@; echo "layout: Magic failed on $*, see build/layout/$*.log" >&2; exit 1; }
	@test -f $@ || { tail -n 20 build/layout/$*.log; echo "layout: $* was not written" >&2; exit 1; }

# small PNGs for the README, redrawn by hand after a layout change
layout-png: layout
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON_KLAYOUT) tools/layout_png.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done
