SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: closed build check test signoff pending
closed: build
	signoff sim signoff/weyra.toml closed --corner tt --samples 0

include mk/netlist.mk mk/seq.mk mk/meas.mk mk/layout.mk mk/verify.mk mk/flow.mk mk/model.mk mk/intermod.mk mk/datasheet.mk

build: netlist seq layout

test: test-meas

# every configuration runs even after one fails
signoff: build
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: build
	@status=0; $(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory rejection-gate || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status
