# lasrc: make sim runs the oscillator at typical; make layout draws the timing loop;
# make check runs the tests, draws the layout and runs the sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: sim check requirements test layout layout-png signoff pending crossings model-params datasheet-data datasheet-plots clean

sim:
	signoff sim signoff/lasrc.toml osc --corner typ

check: test layout signoff pending

requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: requirements
	$(PYTHON) -m pytest -q tests

# Magic draws build/layout/lasrc_loop.gds; the rppd bodies then get their EXTBlock, and LVS
# gets the loop's and the comparator's schematics without their estimated wire loads
layout: requirements
	@mkdir -p build/layout
	@start=$$(date +%s); \
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lasrc_loop.tcl < /dev/null > build/layout/magic.log 2>&1; \
	if grep -q "^Error" build/layout/magic.log || [ ! -s build/layout/lasrc_loop.gds ]; then \
	  grep -A3 "^Error" build/layout/magic.log; echo "layout: Magic failed, see build/layout/magic.log"; exit 1; \
	fi; \
	$(PYTHON) layout/extblock.py build/layout/lasrc_loop.gds || exit 1; \
	grep -v '^C' spice/lasrc_loop.spice > build/layout/lasrc_loop_lvs.spice || exit 1; \
	grep -v '^C' spice/lasrc_cmp.spice > build/layout/lasrc_cmp_lvs.spice || exit 1; \
	echo "layout: build/layout/lasrc_loop.gds in $$(( $$(date +%s) - start )) s"

layout-png: layout
	klayout -zz -rd gds=build/layout/lasrc_loop.gds -rd png=doc/lasrc_loop_layout.png -r layout/lasrc_loop_png.py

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
	signoff sim crossings/lasrc.toml loop dac cmp loopcell osc ldo --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings 2>&1 | tee build/crossings.log

# the model's parameters at the three corners, for the logic bench
model-params: layout
	signoff sim signoff/lasrc.toml model --corner typ,slow_cold,fast_hot
	for corner in typ slow_cold fast_hot; do \
	  cp build/signoff/lasrc.sim.model/spec/model/$$corner/model_params.txt tests/cases/model_params_$$corner.txt || exit 1; \
	done

# the datasheet's curves: the model's sweep and the DAC table at every corner, and the trimmed
# frequency over temperature and supply; outside CI, recorded in doc/datasheet.md
CORNERS := typ,slow_cold,fast_hot
# (signoff sim exits 1 on a missed row such as supply; doc/plots.py fails on any missing figure)
datasheet-data: layout
	-signoff sim signoff/lasrc.toml model_sweep dac --corner $(CORNERS) --samples 0 --out build/datasheet/sweep
	-signoff sim signoff/lasrc.toml drift --corner $(CORNERS) --at vdd=1.2 --at temp=-40,-10,27,55,85 --out build/datasheet/drift
	-signoff sim signoff/lasrc.toml supply --corner $(CORNERS) --at temp=27 --at vdd=1.08,1.14,1.2,1.26,1.32 --out build/datasheet/supply

datasheet-plots: requirements
	$(PYTHON) doc/plots.py build/datasheet doc

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
