PYTHON ?= python3
CONFIG = signoff/answatt.toml

.PHONY: check test signoff demo

check: test signoff

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

# power at 0.5, 1 and 1.5 kOhm from the whole circuit at typical
demo:
	signoff sim $(CONFIG) loadcurve --corner tt | tr ',:' '\n\n' | grep -E '^ *p_r(500|1000|1500)_mw'
