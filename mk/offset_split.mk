# Offset split of the comparator at tt and ff_hot beside its mismatch samples, outside CI

OFFSET_SPLIT_CONFIG := sweeps/offset_split.toml
OFFSET_SPLIT_DIR := build/offset_split
OFFSET_SPLIT_CORNERS ?= tt ff_hot
OFFSET_SPLIT_SAMPLES ?= 20
OFFSET_SPLIT_SOURCE = commit $(shell git describe --always --dirty)

.PHONY: offset-split

# The split runs two simulations of its own, so signoff runs it alone (-j 1).
offset-split: all
	rm -rf $(OFFSET_SPLIT_DIR) && mkdir -p $(OFFSET_SPLIT_DIR)
	@for corner in $(OFFSET_SPLIT_CORNERS); do \
	  echo "offset-split: split at $$corner"; \
	  $(SIGNOFF) sim $(OFFSET_SPLIT_CONFIG) offset_split --corner $$corner --samples 0 -j 1 \
	    --out $(OFFSET_SPLIT_DIR)/split_$$corner > $(OFFSET_SPLIT_DIR)/split_$$corner.log 2>&1 || exit 1; \
	  echo "offset-split: $(OFFSET_SPLIT_SAMPLES) mismatch samples at $$corner"; \
	  $(SIGNOFF) sim signoff/column.toml comparator --corner $$corner --samples $(OFFSET_SPLIT_SAMPLES) -j 2 \
	    --out $(OFFSET_SPLIT_DIR)/samples_$$corner > $(OFFSET_SPLIT_DIR)/samples_$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) tools/offset_split.py report $(foreach corner,$(OFFSET_SPLIT_CORNERS),--corner $(corner) \
	  --split $(OFFSET_SPLIT_DIR)/split_$(corner) --samples $(OFFSET_SPLIT_DIR)/samples_$(corner)) \
	  --source "$(OFFSET_SPLIT_SOURCE)" --out $(OFFSET_SPLIT_DIR)/report.md
