CONFIG := signoff/rasband.toml
CORE_CONFIG := signoff/rasband_core.toml
PYTHON := python3
PYTHON_EXE ?= python3
SETUP := build/setup.stamp
KIT_MAGIC := $(PDK_ROOT)/sky130A/libs.tech/magic
MAGICRC := $(KIT_MAGIC)/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CORE_GDS := build/layout/rasband_core.gds
CORE_NETLIST := build/layout/rasband_core.spice
BIAS_GDS := build/layout/rasband_bias.gds
BIAS_NETLIST := build/layout/rasband_bias.spice
BIAS_CONFIG := signoff/rasband_bias.toml
MIM_TECH := build/layout/sky130A_mim.tech

.PHONY: typ corners test check check-core check-bias layout layout-png extract crossings model model-tt datasheet twotone FORCE

typ: $(SETUP) layout
	signoff sim $(CONFIG) ac noise power --corner tt --out build/typ
	$(PYTHON) -m rasband.table build/typ/spec

# the power rows name their own corners, so power runs by a second call at every
# corner of the configuration. That call misses the tt-only power row elsewhere, so
# its status is dropped, and the table fails where a corner lacks a figure. Old
# runs are removed first, because a call refused before it starts leaves them.
# The second call takes the nominal die alone, because the population rows would
# otherwise sample the power bench at every corner
corners: $(SETUP) layout
	rm -rf build/corners build/corners_power
	corners=$$($(PYTHON) -m rasband.table --corners-of $(CONFIG)) || exit 1; \
	signoff sim $(CONFIG) ac noise stability startup mismatch --out build/corners; \
	status=$$?; \
	signoff sim $(CONFIG) power --corner $$corners --samples 0 --out build/corners_power; \
	$(PYTHON) -m rasband.table build/corners/spec build/corners_power/spec && exit $$status

test: $(SETUP) layout
	$(PYTHON) -m pytest -q tests

# the suite, the tt fit and the two drawn blocks' own runs share the cores,
# and the whole IP follows, because its rebuilt check compares the tt fit
check:
	$(MAKE) -j4 -Otarget test model-tt check-core check-bias
	signoff run $(CONFIG)

check-core: $(SETUP) layout
	signoff run $(CORE_CONFIG)

check-bias: $(SETUP) layout
	signoff run $(BIAS_CONFIG)

# both drawn cells are redrawn on every call, and their netlists extracted again
# with the derived deck, so a patched layout never meets an old netlist
layout: $(CORE_NETLIST) $(BIAS_NETLIST)

# Magic exits 0 when the kit's generators are missing, so the draft GDS is the
# only sign that the script ran to its end
$(CORE_GDS) $(BIAS_GDS): build/layout/%.gds: FORCE
	@test -f $(MAGICRC) || { echo "make layout: no sky130A kit at $(PDK_ROOT)/sky130A (looked for $(MAGICRC)); set PDK_ROOT" >&2; exit 1; }
	mkdir -p $(@D)
	rm -f $(@D)/$*.draft.gds
	$(MAGIC) layout/$*.tcl < /dev/null
	@test -s $(@D)/$*.draft.gds || { rm -f $@ $(@D)/$*.spice; echo "make layout: Magic wrote no GDS of $* with the kit at $(PDK_ROOT)/sky130A (rc file $(MAGICRC))" >&2; exit 1; }
	mv -f $(@D)/$*.draft.gds $@

# the kit's deck with only the MIM plane moved between metal3 and metal4
$(MIM_TECH): $(KIT_MAGIC)/sky130A.tech layout/derive_deck.py
	mkdir -p $(@D)
	$(PYTHON) layout/derive_deck.py $< $@

$(CORE_NETLIST) $(BIAS_NETLIST): build/layout/%.spice: build/layout/%.gds $(MIM_TECH) layout/extract.tcl spice/%.spice
	rm -f $(@D)/$*.draft.spice
	CELL=$* $(MAGIC) layout/extract.tcl < /dev/null
	@test -s $(@D)/$*.draft.spice || { rm -f $@; echo "make layout: Magic extracted no netlist of $* with the kit at $(PDK_ROOT)/sky130A" >&2; exit 1; }
	mv -f $(@D)/$*.draft.spice $@

FORCE:

layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) doc/rasband_core_layout.png
	$(PYTHON_EXE) layout/plot.py $(BIAS_GDS) doc/rasband_bias_layout.png

# ac and noise at tt on both extracted blocks
extract: $(SETUP) layout
	signoff extract $(CORE_CONFIG) rasband_core
	signoff extract $(BIAS_CONFIG) rasband_bias
	signoff sim $(CONFIG) ac noise --corner tt --out build/extract

# signoff sim exits non-zero on a missed row, so the page is written first and
# the run's status is kept
crossings: $(SETUP) layout
	signoff sim crossings/rasband.toml bias tank ac startup --out build/crossings; \
	status=$$?; \
	$(PYTHON) -m rasband.crossings crossings/rasband.toml build/crossings/spec/values.csv doc/crossings.rst && exit $$status

# the model fitted at every corner; the run at tt writes build/model/rasband_tt.params
MODEL_CORNERS :=
MODEL_RUN := build/model/run
model: $(SETUP) layout
	mkdir -p build/model
	openvaf model/rasband.va -o build/model/rasband.osdi
	signoff sim $(CONFIG) model $(MODEL_CORNERS) --out $(MODEL_RUN)

# the fit alone that planted faults need, at tt, in a folder of its own so
# that the datasheet never takes it for the run at every corner
model-tt: $(SETUP) layout
	signoff sim $(CONFIG) fit --corner tt --out build/model/tt

# sign-off runs are made only where none is left, because the datasheet quotes
# the last ones; a run that ends open still leaves its figures, and the
# datasheet gives its verdict. The runs over temperature and over the seeds at
# fast_hot judge rows such as power away from their own corners, so their status
# is dropped, and the datasheet fails where a corner, temperature or seed lacks
# its figures. The run over temperature takes the nominal die alone, because the
# population rows would otherwise sample every temperature
DATASHEET := build/datasheet
datasheet: $(SETUP) layout layout-png
	test -f build/signoff/rasband_core/spec/values.csv || signoff run $(CORE_CONFIG) || true
	test -f build/signoff/rasband_bias/spec/values.csv || signoff run $(BIAS_CONFIG) || true
	test -f build/signoff/rasband/spec/values.csv || signoff run $(CONFIG) || true
	test -f build/model/run/spec/values.csv || $(MAKE) model
	signoff sim $(CONFIG) curves sparams levels --out $(DATASHEET)/views
	corners=$$($(PYTHON) -m rasband.table --corners-of $(CONFIG)) && \
	signoff sim $(CONFIG) p1db --corner $$corners --out $(DATASHEET)/p1db
	signoff sim $(CONFIG) stress --schematic --corner tt,fast_cold,fast_hot --out $(DATASHEET)/stress
	rm -rf $(DATASHEET)/temperature
	-signoff sim $(CONFIG) ac power --corner tt,slow_hot,fast_hot --at temp=-40,27,85 --samples 0 --out $(DATASHEET)/temperature
	rm -rf $(DATASHEET)/power_population
	-signoff sim $(CONFIG) power --corner fast_hot --samples 30 --out $(DATASHEET)/power_population
	$(PYTHON) -m rasband.views touchstone $(DATASHEET)/views/spec/sparams/tt build/touchstone
	$(PYTHON) -m rasband.views plots doc/plots \
		--curves tt=$(DATASHEET)/views/spec/curves/tt \
		--curves slow_hot=$(DATASHEET)/views/spec/curves/slow_hot \
		--curves fast_cold=$(DATASHEET)/views/spec/curves/fast_cold \
		--curves fast_hot=$(DATASHEET)/views/spec/curves/fast_hot \
		--p1db tt=$(DATASHEET)/p1db/spec/p1db/tt \
		--p1db slow_cold=$(DATASHEET)/p1db/spec/p1db/slow_cold \
		--p1db slow_hot=$(DATASHEET)/p1db/spec/p1db/slow_hot \
		--p1db fast_cold=$(DATASHEET)/p1db/spec/p1db/fast_cold \
		--p1db fast_hot=$(DATASHEET)/p1db/spec/p1db/fast_hot \
		--stability tt=build/signoff/rasband/spec/stability/tt \
		--stability fast_cold=build/signoff/rasband/spec/stability/fast_cold \
		--stability fast_hot=build/signoff/rasband/spec/stability/fast_hot \
		--temperature $(DATASHEET)/temperature --noise-temperature build/signoff/rasband
	$(PYTHON) -m rasband.datasheet --out doc/datasheet.md

# the record is written whether or not the run passed, and the run's status is kept.
# The model's IIP3 comes from the model's own run, made first where none is left
twotone: $(SETUP) layout
	test -f build/model/run/spec/values.csv || $(MAKE) model
	signoff sim $(CONFIG) twotone --corner tt --out build/twotone; \
	status=$$?; \
	$(PYTHON) -m rasband.twotone record --run build/twotone --status $$status \
		--model build/model/run/spec/values.csv --out doc/twotone.md && exit $$status

$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@
