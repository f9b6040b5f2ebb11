PYTHON ?= python3
CONFIG = signoff/answatt.toml
CROSSINGS = crossings/answatt.toml
CROSSING_CORNERS = slow_cold,fast_hot_low_vdd,ss_res_low,ff_res_high
LAYOUT_CONFIG = signoff/aw_tlcore.toml
SWEEPS = model/sweeps.toml
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: check test layout signoff demo crossings mismatch sweeps datasheet

check: test layout signoff

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the drawn core, from its Magic script
# Magic exits with 0 after an error in a script, so the GDS is removed first and the log searched.
layout:
	mkdir -p build/gds
	rm -f build/gds/aw_tlcore.gds
	$(MAGIC) layout/aw_tlcore.tcl < /dev/null > build/aw_tlcore_layout.log 2>&1
	@if grep -q '^Error' build/aw_tlcore_layout.log || [ ! -s build/gds/aw_tlcore.gds ]; then \
	  tail -n 20 build/aw_tlcore_layout.log; echo "layout: no GDS from layout/aw_tlcore.tcl" >&2; exit 1; fi

signoff:
	signoff run $(CONFIG)
	signoff run $(LAYOUT_CONFIG)

# power at 0.5, 1 and 1.5 kOhm from the whole circuit at typical
demo: layout
	signoff sim $(CONFIG) loadcurve --corner tt | tr ',:' '\n\n' | grep -E '^ *p_r(500|1000|1500)_mw'

# CROSSINGS
# Both runs go ahead when a row is missed, and the target then fails. The trim rows are mismatch rows,
# which --samples 0 leaves out, so the drift bench stands in for the trim search on a nominal part.
# The substrate bench runs on the schematic because it probes devices by their instance names.
crossings: SHELL = /bin/bash
crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	status=0; \
	signoff sim $(CROSSINGS) function drift loop loops psrr step --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	  --out build/crossings/benches 2>&1 | tee build/crossings/benches.log; (( PIPESTATUS[0] )) && status=1; \
	signoff sim $(CROSSINGS) substrate --corner fast --schematic -j 2 \
	  --out build/crossings/substrate 2>&1 | tee build/crossings/substrate.log; (( PIPESTATUS[0] )) && status=1; \
	exit $$status

# SPREAD BEFORE TRIM
# 100 seeds at tt, outside CI. A seed outside the trim's reach fails the trim row, so the summary is
# made whatever the sign-off tool's exit, and fails on its own when the values are missing.
mismatch: layout
	rm -rf build/mismatch build/mismatch.commit
	git describe --always --dirty > build/mismatch.commit
	-signoff sim $(CONFIG) trim --corner tt --samples 100 -j 6 --out build/mismatch > build/mismatch.log 2>&1
	mv build/mismatch.log build/mismatch/sim.log
	mv build/mismatch.commit build/mismatch/commit
	$(PYTHON) benches/spread.py build/mismatch/spec/values.csv | tee build/mismatch/spread.txt

# MODEL SWEEPS
# Block simulations at each corner, then the Verilog-A model alone over load, supply and temperature,
# into build/sweeps/sweeps.csv. The summary names the commit under test. The corners run one at a
# time, since the machine is shared.
sweeps: SHELL = /bin/bash
sweeps: layout
	rm -rf build/sweeps
	mkdir -p build/sweeps
	git describe --always --dirty > build/sweeps/commit
	signoff sim $(SWEEPS) model_blocks --corner tt,slow,fast -j 1 --out build/sweeps/blocks \
	  2>&1 | tee build/sweeps/blocks.log; (( PIPESTATUS[0] == 0 ))
	$(PYTHON) benches/model.py sweeps build/sweeps/blocks build/sweeps | tee build/sweeps/summary.txt; \
	  (( PIPESTATUS[0] == 0 ))

# DATASHEET PLOTS
# The benches at each corner and the trim over 20 seeds, then the plots into doc/datasheet from those
# runs and from the model sweeps, outside CI. The plots are drawn when a row is missed, and the target
# then fails.
datasheet: SHELL = /bin/bash
datasheet: layout
	@if [ ! -s build/sweeps/sweeps.csv ]; then \
	  echo "datasheet: build/sweeps/sweeps.csv is missing, make sweeps writes it" >&2; exit 1; fi
	rm -rf build/datasheet
	mkdir -p build/datasheet
	git describe --always --dirty > build/datasheet/commit
	status=0; \
	signoff sim $(CONFIG) loadcurve function step loop psrr --corner tt,slow,fast -j 3 \
	  --out build/datasheet/benches 2>&1 | tee build/datasheet/benches.log; (( PIPESTATUS[0] )) && status=1; \
	signoff sim $(CONFIG) trim --corner tt --samples 20 -j 3 \
	  --out build/datasheet/trim 2>&1 | tee build/datasheet/trim.log; (( PIPESTATUS[0] )) && status=1; \
	$(PYTHON) doc/datasheet_plots.py build/datasheet build/sweeps doc/datasheet || status=1; \
	exit $$status
