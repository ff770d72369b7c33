INTERMOD_BUILD := build/intermod
INTERMOD_JOBS ?= 2

# tones in Hz at 0.5 to 8 kHz either side of f_ch -+ f_sh / 2 (37.5 and 62.5 kHz),
# on a 500 Hz grid, so a window of 2 ms holds whole periods of every fold product
INTERMOD_TONES := 29500 32500 34500 35500 36500 37000 38000 38500 39500 40500 42500 45500 \
	54500 57500 59500 60500 61500 62000 63000 63500 64500 65500 67500 70500
INTERMOD_STOP := 2.5e-3
INTERMOD_FROM := 0.5e-3
INTERMOD_WINDOW := 2e-3
INTERMOD_RECORDS := $(INTERMOD_TONES:%=$(INTERMOD_BUILD)/model/%.dat)

.PHONY: intermod intermod-records intermod-transistor

# the sweep on the model, its table and doc/intermod.png, which is committed
intermod:
	@$(MAKE) --no-print-directory -j $(INTERMOD_JOBS) intermod-records
	$(TCLSH) meas/intermod.tcl --from $(INTERMOD_FROM) --window $(INTERMOD_WINDOW) \
		--table $(INTERMOD_BUILD)/model.table \
		$(foreach tone,$(INTERMOD_TONES),--record $(tone):$(INTERMOD_BUILD)/model/$(tone).dat)
	gnuplot -e "table='$(INTERMOD_BUILD)/model.table'; image='doc/intermod.png'" meas/intermod.gp

intermod-records: $(INTERMOD_RECORDS)

$(INTERMOD_BUILD)/model.vvp: $(MODEL_SOURCES)
	mkdir -p $(@D) && TMPDIR=/tmp iverilog -g2012 -s weyra_model_closed -o $@ $(MODEL_SOURCES)

# rr_en stays high, because toff lies past the stop time
$(INTERMOD_BUILD)/model/%.dat: $(INTERMOD_BUILD)/model.vvp
	@mkdir -p $(@D)
	vvp -n $< +data=$@.part +stop=$(INTERMOD_STOP) +toff=1 +tone=$* +amplitude=1e-3 \
		+decimate=16 > $@.log
	mv $@.part $@

# one tone on the transistors, tt without mismatch, measured by the same script
intermod-transistor: build
	signoff sim $(REVIEW_CONFIG) intermod --corner tt --samples 0 -j 1 --out $(INTERMOD_BUILD)/transistor
