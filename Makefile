# lasrc: make sim runs the oscillator at typical; make check runs the tests and the sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim check requirements test signoff pending crossings clean

sim:
	signoff sim signoff/lasrc.toml osc --corner typ

check: test signoff pending

requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: requirements
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s wall time"; \
	done

# each block's shortest bench at the crossings of the ranges, once, outside CI
CROSSINGS := ss_cold_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs
crossings:
	mkdir -p build
	signoff sim crossings/lasrc.toml loop dac cmp loopcell osc --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings 2>&1 | tee build/crossings.log

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
