PYTHON ?= python3
CORNER ?= tt

.PHONY: test loop vco prescaler divider signoff plots clean

test:
	$(PYTHON) -m pytest -q tests

loop:
	signoff sim signoff/pll.toml loop --corner $(CORNER)

vco prescaler divider:
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

signoff:
	signoff run -j $$(nproc) signoff/pll.toml

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
