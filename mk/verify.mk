SIGNOFF_RUN ?= build/signoff/weyra

CROSSINGS_CONFIG := crossings/weyra_crossings.toml
CROSSINGS ?= ff_85c_1v62 ss_85c_1v62 ss_m40c_1v62_rc_low ff_85c_1v98_rc_high
CROSSINGS_BENCHES ?= openloop noise startup closed
CROSSINGS_CORES ?= 2
CROSSINGS_RUNS := build/crossings

.PHONY: rejection step crossings

# reads what the last signoff run left and simulates nothing
rejection:
	@test -d $(SIGNOFF_RUN) || { echo "rejection: no $(SIGNOFF_RUN), run 'signoff run signoff/weyra.toml' first" >&2; exit 1; }
	$(TCLSH) meas/rejection.tcl --values $(SIGNOFF_RUN)/spec/values.csv

step: build
	signoff sim signoff/weyra.toml step --corner tt

# every run gets its own folder, so a missed row or a crash in one keeps the others.
# signoff sim empties its folder first, so two runs of one bench never share one.
crossings: build
	@rm -rf $(CROSSINGS_RUNS)
	@mkdir -p $(CROSSINGS_RUNS)
	@git describe --always --dirty --abbrev=7 > $(CROSSINGS_RUNS)/commit
	@for crossing in $(CROSSINGS); do for bench in $(CROSSINGS_BENCHES); do \
	  run=$(CROSSINGS_RUNS)/$$bench.$$crossing; \
	  command="signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$crossing --samples 0 -j $(CROSSINGS_CORES) --out $$run"; \
	  echo "$$command"; \
	  echo "$$command" > $$run.command; \
	  start=$$(date +%s); \
	  $$command > $$run.log 2>&1; echo $$? > $$run.status; \
	  echo $$(($$(date +%s) - start)) > $$run.seconds; \
	done; done
	$(TCLSH) crossings/document.tcl --runs $(CROSSINGS_RUNS) --config $(CROSSINGS_CONFIG) \
	  --crossings "$(CROSSINGS)" --benches "$(CROSSINGS_BENCHES)" --out doc/crossings.rst \
	  --command "make crossings CROSSINGS_CORES=$(CROSSINGS_CORES)"
