TCLSH ?= tclsh

.PHONY: flow
flow:
	$(TCLSH) flow/run.tcl
