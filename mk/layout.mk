PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGIC_RC ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_DIR ?= build/layout

layout_cells := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: layout layout-png
layout: $(layout_cells:%=$(LAYOUT_DIR)/%.gds)

# Magic reads the script and then stdin, so a Tcl error leaves no GDS behind
# and the missing file is what fails the target.
$(LAYOUT_DIR)/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@echo "layout $< -> $@"
	@PDK_ROOT=$(PDK_ROOT) $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "layout: no GDS from $<" >&2; exit 1; }

layout-png: $(layout_cells:%=doc/%_layout.png)

doc/%_layout.png: $(LAYOUT_DIR)/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
