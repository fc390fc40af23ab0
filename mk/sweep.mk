# Column input placement sweep, outside CI

COLUMN_SWEEP_PAIRS ?= 0.5:62.5 62.5:0.5 16.5:40.5 61.5:62.5 4.5:31.5 47.5:9.5
COLUMN_SWEEP_CORNERS ?= tt,ss_cold
COLUMN_SWEEP_SAMPLES ?= 2
COLUMN_SWEEP_DIR ?= build/column_sweep
COLUMN_SWEEP_KIND ?= placement
COLUMN_SWEEP_PAGE ?= doc/column_sweep.md
COLUMN_SWEEP_SOURCE = commit $(shell git describe --always --dirty)

.PHONY: column-sweep column-tail

# One signoff sim a pair, three simulations at a time, each pair in its own folder.
# signoff's own verdict is ignored here, because a wrong code is a result of the
# sweep. The table marks every run that left no figures, and that fails the target.
column-sweep: all
	rm -rf $(COLUMN_SWEEP_DIR) && mkdir -p $(COLUMN_SWEEP_DIR)
	@for pair in $(COLUMN_SWEEP_PAIRS); do \
	  xa=$${pair%:*}; xb=$${pair#*:}; \
	  echo "column-sweep: xa = $$xa LSBm, xb = $$xb LSBm"; \
	  $(SIGNOFF) sim signoff/column.toml column -j 3 --corner $(COLUMN_SWEEP_CORNERS) --samples $(COLUMN_SWEEP_SAMPLES) \
	    --at xa=$$xa --at xb=$$xb --out $(COLUMN_SWEEP_DIR)/xa_$${xa}_xb_$${xb} \
	    > $(COLUMN_SWEEP_DIR)/xa_$${xa}_xb_$${xb}.log 2>&1 || true; \
	done
	@status=0; \
	$(PYTHON) tools/column_sweep.py collect --sweep $(COLUMN_SWEEP_DIR) --pairs "$(COLUMN_SWEEP_PAIRS)" \
	  --corners $(COLUMN_SWEEP_CORNERS) --samples $(COLUMN_SWEEP_SAMPLES) --table $(COLUMN_SWEEP_DIR)/table.csv || status=1; \
	$(PYTHON) tools/column_sweep.py report --table $(COLUMN_SWEEP_DIR)/table.csv --source "$(COLUMN_SWEEP_SOURCE)" \
	  --command "make column-sweep COLUMN_SWEEP_PAIRS='$(COLUMN_SWEEP_PAIRS)' COLUMN_SWEEP_CORNERS=$(COLUMN_SWEEP_CORNERS) COLUMN_SWEEP_SAMPLES=$(COLUMN_SWEEP_SAMPLES)" \
	  --kind $(COLUMN_SWEEP_KIND) --out $(COLUMN_SWEEP_PAGE) || status=1; \
	exit $$status

# The tail of the mismatch spread: ten samples at ff_hot and ss_cold with the bench's own inputs
column-tail:
	$(MAKE) column-sweep COLUMN_SWEEP_PAIRS=16.5:40.5 COLUMN_SWEEP_CORNERS=ff_hot,ss_cold COLUMN_SWEEP_SAMPLES=10 \
	  COLUMN_SWEEP_DIR=build/column_tail COLUMN_SWEEP_KIND=tail COLUMN_SWEEP_PAGE=doc/column_tail.md
