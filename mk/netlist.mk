netlist_makefile := $(lastword $(MAKEFILE_LIST))

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEM ?= xschem
XSCHEM_DIR ?= xschem
NETLIST_DIR ?= build/netlist
XSCHEM_RC ?= $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

netlist_cells := $(basename $(notdir $(wildcard $(XSCHEM_DIR)/*.sch)))
netlist_files := $(netlist_cells:%=$(NETLIST_DIR)/%.spice)

.PHONY: netlist
netlist: $(netlist_files)

# the cell's own symbol sets the port order of the .subckt line
$(foreach cell,$(netlist_cells),$(eval \
  $(NETLIST_DIR)/$(cell).spice: $(wildcard $(XSCHEM_DIR)/$(cell).sym)))

# xschem netlists an instance of an unknown symbol as nothing and still exits
# 0, so missing symbols are caught here with exit 3.
netlist_symbol_check := foreach entry [xschem symbols] { \
  if {[xschem getprop symbol [lindex $$entry 1] type] eq "missing"} { exit 3 } }

# the trailing .end and any model .lib/.include are dropped because these
# files are included by testbenches. a netlist without its .subckt line or
# without a single element line means xschem read nothing useful.
$(NETLIST_DIR)/%.spice: $(XSCHEM_DIR)/%.sch $(netlist_makefile)
	@mkdir -p "$$HOME/.xschem" $(@D)
	@rm -f $(@D)/$*.xschem $@.tmp
	@echo "netlist $< -> $@"
	@PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) XSCHEM_USER_LIBRARY_PATH=$(abspath $(XSCHEM_DIR)) \
	  $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set spiceprefix 1' \
	  --command '$(netlist_symbol_check)' \
	  -o $(abspath $(@D)) -N $*.xschem $< \
	  || { echo "netlist: xschem failed on $< (exit $$?)" >&2; rm -f $(@D)/$*.xschem; exit 1; }
	@test -s $(@D)/$*.xschem || { echo "netlist: no output for $<" >&2; exit 1; }
	@sed -e '/^\.end[[:space:]]*$$/d' -e '/^\.\(lib\|include\|inc\)[[:space:]]/Id' \
	  $(@D)/$*.xschem > $@.tmp
	@rm -f $(@D)/$*.xschem
	@grep -qi '^\.subckt[[:space:]]\+$*\([[:space:]]\|$$\)' $@.tmp \
	  || { echo "netlist: no .subckt $* in output for $<" >&2; rm -f $@.tmp; exit 1; }
	@grep -q '^[[:alpha:]]' $@.tmp \
	  || { echo "netlist: no elements in output for $<" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

