# ==============================================================================
# Makefile  Sign-off, tests and outside runs of ginslice-frontend
# ==============================================================================
CONFIG  := signoff/ginslice.toml
PYTHON  ?= python3

.PHONY: eye check test signoff stimulus rppdnoise leakage dark capture plots

# PRBS7 eye at the typical corner and its decision margin
eye:
	signoff sim $(CONFIG) prbs --corner tt

# tests, then the whole sign-off run
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# generated PRBS7 stimulus
stimulus:
	$(PYTHON) benches/gen_prbs7.py

# runs kept outside the sign-off run
rppdnoise:
	$(PYTHON) benches/outside.py rppdnoise tt
	$(PYTHON) benches/outside.py rppdnoise fast_hot

leakage:
	$(PYTHON) benches/outside.py leakage fast_hot
	$(PYTHON) benches/outside.py leakage tt

dark:
	$(PYTHON) benches/outside.py dark

capture:
	$(PYTHON) benches/outside.py capture tt 30
	$(PYTHON) benches/outside.py capture slow_cold 30

plots:
	$(PYTHON) doc/plots.py
