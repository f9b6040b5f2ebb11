PYTHON ?= python3
CONFIG = signoff/answatt.toml
CROSSINGS = crossings/answatt.toml
CROSSING_CORNERS = slow_cold,fast_hot_low_vdd,ss_res_low,ff_res_high

.PHONY: check test signoff demo crossings

check: test signoff

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

# power at 0.5, 1 and 1.5 kOhm from the whole circuit at typical
demo:
	signoff sim $(CONFIG) loadcurve --corner tt | tr ',:' '\n\n' | grep -E '^ *p_r(500|1000|1500)_mw'

# CROSSINGS
# Both runs go ahead when a row is missed, and the target then fails. The substrate bench runs on the
# schematic because it probes devices by their instance names.
crossings: SHELL = /bin/bash
crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	status=0; \
	signoff sim $(CROSSINGS) function trim loop loops psrr step --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	  --out build/crossings/benches 2>&1 | tee build/crossings/benches.log; (( PIPESTATUS[0] )) && status=1; \
	signoff sim $(CROSSINGS) substrate --corner fast --schematic -j 2 \
	  --out build/crossings/substrate 2>&1 | tee build/crossings/substrate.log; (( PIPESTATUS[0] )) && status=1; \
	exit $$status
