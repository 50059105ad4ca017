# visbgr build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/visbgr.toml
BENCH  ?= dc
CORNER ?= tt
RUN    ?= build/signoff/visbgr/spec
LABEL  ?=

.PHONY: all check test signoff sim layout gds devices crossings plots

# the drawn core's GDS first: signoff extracts it for every bench
all: gds
	signoff sim $(CONFIG) dc --corner tt

sim: gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

devices:
	rm -rf build/layout/dev && mkdir -p build/layout/dev
	cd build/layout/dev && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/devices.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -c '^wrote ' build/layout/dev/magic.log | sed 's/^/device cells written: /'

gds: devices
	$(KLAYOUT_PYTHON) layout/bgr_core.py core

# the GDS, its picture, and the coupling to the taps read from its extraction
layout: gds
	$(KLAYOUT_PYTHON) layout/png.py build/gds/bgr_core.gds doc/plots/bgr_core_layout.png
	rm -f build/extracted/bgr_core.spice
	signoff extract signoff/bgr_core.toml bgr_core
	$(PYTHON) layout/coupling.py build/extracted/bgr_core.spice out ta tb na nb

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each verdict printed even when one fails
signoff: layout
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

check: test signoff

# dc, loop, psrr and startup at every crossing of process, R and C, temperature and supply
crossings: layout
	$(PYTHON) benches/crossings.py

# the datasheet's plots from a run's spec folder; LABEL names its source and run
plots:
	$(PYTHON) doc/plots/plots.py --run $(RUN) --label "$(LABEL)"
