CONFIG := signoff/rasband.toml
CORE_CONFIG := signoff/rasband_core.toml
PYTHON := python3
PYTHON_EXE ?= python3
SETUP := build/setup.stamp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: typ corners test check layout layout-png extract crossings

typ: $(SETUP) layout
	signoff sim $(CONFIG) ac noise power --corner tt --out build/typ
	$(PYTHON) -m rasband.table build/typ/spec

corners: $(SETUP) layout
	signoff sim $(CONFIG) ac noise stability startup mismatch --out build/corners
	$(PYTHON) -m rasband.table build/corners/spec

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

check: test layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

layout:
	rm -f build/layout/rasband_core.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rasband_core.tcl

layout-png: layout
	$(PYTHON_EXE) layout/plot.py

# ac and noise at tt on the extracted core
extract: $(SETUP) layout
	signoff extract $(CORE_CONFIG) rasband_core
	signoff sim $(CONFIG) ac noise --corner tt --out build/extract

# signoff sim exits non-zero on a missed row, so the page is written first and
# the run's status is kept
crossings: $(SETUP) layout
	signoff sim crossings/rasband.toml bias tank ac startup --out build/crossings; \
	status=$$?; \
	$(PYTHON) -m rasband.crossings crossings/rasband.toml build/crossings/spec/values.csv doc/crossings.rst && exit $$status

$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@
