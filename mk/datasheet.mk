DATASHEET_RUNS := build/datasheet
DATASHEET_CORES ?= 3
DATASHEET_CELLS := weyra_bias weyra_gm1 weyra_rrn weyra_gm2 weyra_gmff weyra_out
GNUPLOT ?= gnuplot
RSVG_CONVERT ?= rsvg-convert
MAGICK ?= magick

# the sign-off run whose spec/values.csv fills the characteristics and the rejection
# plot. set it to the commit of the run in $(SIGNOFF_RUN) whenever that run is redone.
DATASHEET_SIGNOFF := the sign-off run of .ci/run at d03cbcc

DATASHEET_SOURCES := $(netlist_files) $(layout_cells:%=$(LAYOUT_DIR)/%.gds) $(SEQ_VVP) \
	spice/weyra_core.spice spice/weyra.spice signoff/weyra.toml signoff/weyra.limits.toml

DATASHEET_PLOTS := doc/openloop.png doc/noise.png doc/ripple.png doc/rejection.png doc/startup.png
DATASHEET_SCHEMATICS := $(DATASHEET_CELLS:%=doc/%_schematic.png)

OPENLOOP_DATA = $(DATASHEET_RUNS)/openloop/spec/openloop/$(1)/openloop_s1.dat
NOISE_DATA = $(DATASHEET_RUNS)/noise/spec/noise/$(1)/noise_s$(2).dat
CLOSED_DATA := $(DATASHEET_RUNS)/closed/spec/closed/tt/closed.dat
STARTUP_DATA := $(DATASHEET_RUNS)/startup/spec/startup/tt/startup.dat

.PHONY: datasheet datasheet-tools

# the PNGs made here and doc/characteristics.rst are generated files, committed
datasheet: datasheet-tools $(DATASHEET_PLOTS) $(DATASHEET_SCHEMATICS) doc/characteristics.rst

# the intermodulation and layout pictures are used as committed. they are no
# prerequisites, because their own rules would redraw them from a newer build.
datasheet-tools:
	@for tool in $(GNUPLOT) $(RSVG_CONVERT) $(MAGICK) $(XSCHEM) signoff; do \
	  command -v $$tool > /dev/null || { echo "datasheet: $$tool is not installed" >&2; exit 1; }; \
	done
	@for picture in doc/intermod.png doc/weyra_gm1_layout.png doc/weyra_rrn_layout.png; do \
	  test -s $$picture || { echo "datasheet: $$picture is missing" >&2; exit 1; }; \
	done

# runs
# one folder a bench, and the stamp only once signoff has passed and every file that a
# plot reads is there
$(DATASHEET_RUNS)/openloop.done: benches/openloop.sp benches/held.spice meas/openloop.tcl $(DATASHEET_SOURCES)
	signoff sim signoff/weyra.toml openloop --corner tt,ss_cold,ff_hot \
		--samples 0 -j $(DATASHEET_CORES) --out $(DATASHEET_RUNS)/openloop
	@$(call DATASHEET_HAVE,$(foreach corner,tt ss_cold ff_hot,$(call OPENLOOP_DATA,$(corner))))
	@touch $@

$(DATASHEET_RUNS)/noise.done: benches/noise.sp benches/held.spice meas/noise.tcl $(DATASHEET_SOURCES)
	signoff sim signoff/weyra.toml noise --corner tt,ss_cold,ff_hot \
		--samples 0 -j $(DATASHEET_CORES) --out $(DATASHEET_RUNS)/noise
	@$(call DATASHEET_HAVE,$(foreach corner,tt ss_cold ff_hot,$(call NOISE_DATA,$(corner),1) $(call NOISE_DATA,$(corner),2)))
	@touch $@

# the bench also runs both ends of the input common mode for its gain row, so it takes
# three runs of about six CPU minutes each
$(DATASHEET_RUNS)/closed.done: benches/closed.sp meas/closed.tcl $(DATASHEET_SOURCES)
	signoff sim signoff/weyra.toml closed --corner tt --samples 0 -j $(DATASHEET_CORES) \
		--out $(DATASHEET_RUNS)/closed
	@$(call DATASHEET_HAVE,$(CLOSED_DATA))
	@touch $@

$(DATASHEET_RUNS)/startup.done: benches/startup.sp meas/startup.tcl $(DATASHEET_SOURCES)
	signoff sim signoff/weyra.toml startup --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/startup
	@$(call DATASHEET_HAVE,$(STARTUP_DATA))
	@touch $@

DATASHEET_HAVE = for file in $(1); do \
	test -s $$file || { echo "datasheet: $$file is missing after the run" >&2; exit 1; }; done

$(DATASHEET_RUNS)/values.csv: FORCE
	@test -s $(SIGNOFF_RUN)/spec/values.csv || { echo "datasheet: no $(SIGNOFF_RUN)/spec/values.csv, run 'signoff run signoff/weyra.toml' first" >&2; exit 1; }
	@mkdir -p $(@D)
	@cmp -s $(SIGNOFF_RUN)/spec/values.csv $@ || cp $(SIGNOFF_RUN)/spec/values.csv $@

.PHONY: FORCE
FORCE:

# plots
doc/openloop.png: $(DATASHEET_RUNS)/openloop.done doc/openloop.gp
	$(GNUPLOT) -e "$(foreach corner,tt ss_cold ff_hot,$(corner)='$(call OPENLOOP_DATA,$(corner))'; )image='$@'" doc/openloop.gp

doc/noise.png: $(DATASHEET_RUNS)/noise.done doc/noise.gp
	$(GNUPLOT) -e "$(foreach corner,tt ss_cold ff_hot,$(corner)_s1='$(call NOISE_DATA,$(corner),1)'; $(corner)_s2='$(call NOISE_DATA,$(corner),2)'; )image='$@'" doc/noise.gp

doc/ripple.png: $(DATASHEET_RUNS)/closed.done meas/frame_ripple.tcl doc/ripple.gp
	$(TCLSH) meas/frame_ripple.tcl --data $(CLOSED_DATA) --on 0.5e-3 --off 2.6e-3 \
		--table $(DATASHEET_RUNS)/ripple.table
	$(GNUPLOT) -e "table='$(DATASHEET_RUNS)/ripple.table'; image='$@'" doc/ripple.gp

doc/startup.png: $(DATASHEET_RUNS)/startup.done doc/startup.gp
	$(GNUPLOT) -e "data='$(STARTUP_DATA)'; image='$@'" doc/startup.gp

doc/rejection.png: $(DATASHEET_RUNS)/values.csv meas/rejection_samples.tcl meas/rejection.tcl doc/rejection.gp
	$(TCLSH) meas/rejection_samples.tcl --values $< --table $(DATASHEET_RUNS)/rejection.table
	$(GNUPLOT) -e "table='$(DATASHEET_RUNS)/rejection.table'; image='$@'" doc/rejection.gp

doc/characteristics.rst: $(DATASHEET_RUNS)/values.csv doc/characteristics.tcl meas/rejection.tcl
	$(TCLSH) doc/characteristics.tcl --values $< --out $@ --run "$(DATASHEET_SIGNOFF)"

# schematics
# sixteen colours keep the longest cell under 80 kB at half a pixel per xschem unit
$(DATASHEET_RUNS)/%.svg: $(XSCHEM_DIR)/%.sch doc/schematic.tcl
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) XSCHEM_USER_LIBRARY_PATH=$(abspath $(XSCHEM_DIR)) \
	  $(XSCHEM) -x -q --rcfile $(XSCHEM_RC) \
	  --tcl 'set dark_colorscheme 0; set svg_out $(abspath $@); set svg_scale 0.5' \
	  --script doc/schematic.tcl $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; echo "datasheet: xschem wrote no $@" >&2; exit 1; }

doc/%_schematic.png: $(DATASHEET_RUNS)/%.svg
	$(RSVG_CONVERT) --background-color=white $< -o $(DATASHEET_RUNS)/$*.png
	$(MAGICK) $(DATASHEET_RUNS)/$*.png -colors 16 PNG8:$@
