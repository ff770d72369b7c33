TCLSH ?= tclsh

.PHONY: test-meas
test-meas:
	$(TCLSH) tests/all.tcl

