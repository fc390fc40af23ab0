# kedshift-column-sar build and checks
SIGNOFF ?= signoff
CORNER ?= tt

# Debian's python3 carries numpy and pytest for the tests and the bench scripts,
# and matplotlib for the datasheet plots
export PATH := $(CURDIR)/build/bin:$(PATH)
PYTHON := build/bin/python3

.PHONY: all setup test column signoff plots pending clean

all: setup cosim layout

include mk/logic.mk
include mk/crossings.mk
include mk/sweep.mk
include mk/offset_split.mk
include mk/layout.mk

setup: build/setup.stamp

build/setup.stamp:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make g++ python3 python3-numpy python3-pytest python3-matplotlib > /dev/null
	mkdir -p build/bin
	ln -sf /usr/bin/python3 build/bin/python3
	touch $@

test: all
	$(PYTHON) -m pytest -q tests

# main job: the whole column at one corner, with its code table
column: all
	$(SIGNOFF) sim signoff/column.toml column --corner $(CORNER) --samples 0
	@cat build/signoff/column.sim.column/spec/column/$(CORNER)/post.log

signoff: all
	$(SIGNOFF) run signoff/column.toml

# datasheet plots from the logs of the last full sign-off run; LABEL names that run
PLOT_RUN ?= build/signoff/column/spec
PLOT_NETLIST ?= extracted
plots: setup
	@test -n "$(LABEL)" || { echo "plots: give LABEL, the run that made the logs" >&2; exit 1; }
	$(PYTHON) tools/plot_datasheet.py --run $(PLOT_RUN) --netlist $(PLOT_NETLIST) --label "$(LABEL)"

pending:
	@cat signoff/pending

clean:
	rm -rf build
