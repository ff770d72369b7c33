MODEL_SOURCES := rtl/weyra_seq.sv model/weyra_model.sv model/weyra_model_closed.sv
MODEL_BUILD := build/model
MODEL_OFFSET ?= 0
MODEL_COMPILE = mkdir -p $(MODEL_BUILD) && TMPDIR=/tmp iverilog -g2012 -s weyra_model_closed \
	-Pweyra_model_closed.offset=$(MODEL_OFFSET) -o $(MODEL_BUILD)/$(1).vvp $(MODEL_SOURCES)

.PHONY: model-closed model-closed-long model-bench

# the closed bench on the model, measured as the transistor run is
model-closed:
	$(call MODEL_COMPILE,closed)
	vvp -n $(MODEL_BUILD)/closed.vvp +data=$(MODEL_BUILD)/closed.dat
	$(TCLSH) meas/closed.tcl --data $(MODEL_BUILD)/closed.dat --on 0.5e-3 --off 2.6e-3

# 100 ms with the same windows at its end, written from just ahead of them
model-closed-long:
	$(call MODEL_COMPILE,closed_long)
	vvp -n $(MODEL_BUILD)/closed_long.vvp +data=$(MODEL_BUILD)/closed_long.dat \
		+stop=100e-3 +toff=98e-3 +write_from=95.8e-3
	$(TCLSH) meas/closed.tcl --data $(MODEL_BUILD)/closed_long.dat --on 95.9e-3 --off 98e-3

# model against transistors at tt on two mismatch samples, one core each
model-bench: build
	signoff sim signoff/weyra.toml model --corner tt --samples 2 -j 2
