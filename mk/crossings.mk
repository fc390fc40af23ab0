# Short benches at the crossings of the supply and temperature ranges, outside CI

CROSSINGS_CONFIG := sweeps/crossings.toml
CROSSINGS_RUNS := build/crossings
CROSSINGS_JOBS := 3

.PHONY: crossings

# Every run goes on to the next whatever its outcome, and the report judges them all.
# Each simulation is single-threaded (-j 1), so three runs hold three cores.
crossings: all
	@rm -rf $(CROSSINGS_RUNS) && mkdir -p $(CROSSINGS_RUNS)
	@$(PYTHON) tools/crossings_report.py --config $(CROSSINGS_CONFIG) --list > $(CROSSINGS_RUNS)/plan
	@xargs -P $(CROSSINGS_JOBS) -L 1 sh -c 'mkdir -p $(CROSSINGS_RUNS)/$$1 && \
	  $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$0 --corner $$1 --samples 0 -j 1 --out $(CROSSINGS_RUNS)/$$1/$$0 \
	    > $(CROSSINGS_RUNS)/$$1/$$0.stdout 2>&1; \
	  echo $$? > $(CROSSINGS_RUNS)/$$1/$$0.rc; echo "crossings: $$0 at $$1 exited $$(cat $(CROSSINGS_RUNS)/$$1/$$0.rc)"' \
	  < $(CROSSINGS_RUNS)/plan
	@$(PYTHON) tools/crossings_report.py --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_RUNS) --out doc/crossings.md \
	  --command "make crossings" --source "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches tools sweeps signoff rtl || echo ', with uncommitted changes')"
