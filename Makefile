CONFIG := signoff/rasband.toml
CORE_CONFIG := signoff/rasband_core.toml
PYTHON := python3
PYTHON_EXE ?= python3
SETUP := build/setup.stamp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: typ corners test check layout layout-png extract crossings model model-tt datasheet twotone

typ: $(SETUP) layout
	signoff sim $(CONFIG) ac noise power --corner tt --out build/typ
	$(PYTHON) -m rasband.table build/typ/spec

corners: $(SETUP) layout
	signoff sim $(CONFIG) ac noise stability startup mismatch --out build/corners
	$(PYTHON) -m rasband.table build/corners/spec

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# the tt fit is made first, because the rebuilt check compares it
check: test model-tt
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

# the model fitted at every corner; the run at tt writes build/model/rasband_tt.params
MODEL_CORNERS :=
model: $(SETUP) layout
	mkdir -p build/model
	openvaf model/rasband.va -o build/model/rasband.osdi
	signoff sim $(CONFIG) model $(MODEL_CORNERS) --out build/model/run

# the refit that planted faults need, at tt alone
model-tt:
	$(MAKE) model MODEL_CORNERS="--corner tt"

# sign-off runs are made only where none is left, because the datasheet quotes
# the last ones; a run that ends open still leaves its figures, and the
# datasheet gives its verdict
DATASHEET := build/datasheet
datasheet: $(SETUP) layout
	test -f build/signoff/rasband_core/spec/values.csv || signoff run $(CORE_CONFIG) || true
	test -f build/signoff/rasband/spec/values.csv || signoff run $(CONFIG) || true
	test -f build/model/run/spec/values.csv || $(MAKE) model
	signoff sim $(CONFIG) curves sparams levels --out $(DATASHEET)/views
	signoff sim $(CONFIG) stress --schematic --corner tt,fast_cold --out $(DATASHEET)/stress
	$(PYTHON) -m rasband.views touchstone $(DATASHEET)/views/spec/sparams/tt build/touchstone
	$(PYTHON) -m rasband.views plots doc/plots \
		--curves tt=$(DATASHEET)/views/spec/curves/tt \
		--curves slow_hot=$(DATASHEET)/views/spec/curves/slow_hot \
		--curves fast_cold=$(DATASHEET)/views/spec/curves/fast_cold \
		--p1db build/signoff/rasband/spec/p1db/tt \
		--stability tt=build/signoff/rasband/spec/stability/tt \
		--stability fast_cold=build/signoff/rasband/spec/stability/fast_cold
	$(PYTHON) -m rasband.datasheet --out doc/datasheet.md

# the record is written whether or not the run passed, and the run's status is kept
twotone: $(SETUP) layout
	signoff sim $(CONFIG) twotone --corner tt --out build/twotone; \
	status=$$?; \
	$(PYTHON) -m rasband.twotone record --run build/twotone --status $$status \
		--model build/signoff/rasband/spec/values.csv --out doc/twotone.md && exit $$status

$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@
