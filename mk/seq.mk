SEQ_RTL   := rtl/weyra_seq.sv
SEQ_BUILD := build/seq
SEQ_VVP   := $(SEQ_BUILD)/weyra_seq.vvp

.PHONY: seq
seq: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_RTL) mk/seq.mk
	@mkdir -p $(@D)
	iverilog -g2012 -s weyra_seq -o $@ $(SEQ_RTL)

.PHONY: seq-test
seq-test:
	$(TCLSH) tests/seq/sequencer.tcl
