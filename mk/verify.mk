SIGNOFF_RUN ?= build/signoff/weyra

CROSSINGS_CONFIG := crossings/weyra_crossings.toml
CROSSINGS ?= ff_85c_1v62 ss_85c_1v62 ss_m40c_1v62_rc_low ff_85c_1v98_rc_high
CROSSINGS_BENCHES ?= openloop noise startup closed
CROSSINGS_CORES ?= 2
CROSSINGS_RUNS := build/crossings

REVIEW_CONFIG := review/weyra_review.toml
REVIEW_BENCHES ?= gmc_reach gm1_residue chopped_a1 openloop
REVIEW_DRAWN_BENCHES ?= chopped_a1
REVIEW_CORNERS ?= tt,ss_cold,ff_hot
REVIEW_CORES ?= 3
REVIEW_RUNS := build/review

.PHONY: rejection rejection-gate step crossings review

# reads what the last signoff run left and simulates nothing
REJECTION_RUN = test -d $(SIGNOFF_RUN) || { echo "rejection: no $(SIGNOFF_RUN), run 'signoff run signoff/weyra.toml' first" >&2; exit 1; }; \
	$(TCLSH) meas/rejection.tcl --values $(SIGNOFF_RUN)/spec/values.csv

rejection:
	@$(REJECTION_RUN)

# the own check gates only while the rejection row is listed under the tool rule.
# otherwise that row is judged and listed by signoff itself, and only a missing run
# or a figure file that can't be read fails here.
rejection-gate:
	@status=0; ( $(REJECTION_RUN) ) || status=$$?; \
	if [ $$status -ge 2 ] || [ ! -d $(SIGNOFF_RUN) ]; then exit 1; fi; \
	if grep -q '^weyra:spec:rejection  tool:' signoff/pending; then exit $$status; fi; \
	if [ $$status -ne 0 ]; then echo "rejection: gates nothing, because weyra:spec:rejection is listed in signoff/pending as unmet"; fi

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

# the design review's runs, on the schematics and then on the drawn core, one folder
# per bench, so a failing bench keeps the others
review: build
	@status=0; for bench in $(REVIEW_BENCHES); do \
	  command="signoff sim $(REVIEW_CONFIG) $$bench --corner $(REVIEW_CORNERS) --samples 0 --schematic -j $(REVIEW_CORES) --out $(REVIEW_RUNS)/$$bench"; \
	  echo "$$command"; \
	  $$command || status=1; \
	done; \
	for bench in $(REVIEW_DRAWN_BENCHES); do \
	  command="signoff sim $(REVIEW_CONFIG) $$bench --corner $(REVIEW_CORNERS) --samples 0 -j $(REVIEW_CORES) --out $(REVIEW_RUNS)/$${bench}_drawn"; \
	  echo "$$command"; \
	  $$command || status=1; \
	done; exit $$status
