CONFIG := signoff/rasband.toml
PYTHON := python3
SETUP := build/setup.stamp

.PHONY: typ corners test check

typ: $(SETUP)
	signoff sim $(CONFIG) ac noise power --corner tt --out build/typ
	$(PYTHON) -m rasband.table build/typ/spec

corners: $(SETUP)
	signoff sim $(CONFIG) ac noise stability startup mismatch --out build/corners
	$(PYTHON) -m rasband.table build/corners/spec

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@
