# visbgr -- 0.6 V current-mode bandgap reference on SKY130.
#   make              the main bench (dc) at the typical corner: prints VREF and IDD
#   make check        what CI runs: the tests, then signoff run on every configuration
#   make sim BENCH=loop CORNER=ss_cold   one bench at one corner, while designing
#   make test         the tests alone
#   make layout       bgr_core into build/gds, its picture into doc/bgr_core_layout.png

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/visbgr.toml
BENCH  ?= dc
CORNER ?= tt

.PHONY: all check test signoff sim layout devices

all:
	signoff sim $(CONFIG) dc --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

devices:
	rm -rf build/layout/dev && mkdir -p build/layout/dev
	cd build/layout/dev && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/devices.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -c '^wrote ' build/layout/dev/magic.log | sed 's/^/device cells written: /'

layout: devices
	$(KLAYOUT_PYTHON) layout/bgr_core.py core
	$(KLAYOUT_PYTHON) layout/png.py build/gds/bgr_core.gds doc/bgr_core_layout.png

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff
