# ==============================================================================
# Makefile  Sign-off, tests and outside runs of ginslice-frontend
# ==============================================================================
CONFIG  := signoff/ginslice.toml
OUTSIDE := benches/outside.toml
PYTHON  ?= python3
CORNERS := tt slow_hot slow_cold fast_hot fast_cold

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
	signoff sim $(OUTSIDE) rppdnoise --corner tt
	signoff sim $(OUTSIDE) rppdnoise --corner fast_hot

leakage:
	signoff sim $(OUTSIDE) leakage --corner fast_hot
	signoff sim $(OUTSIDE) leakage --corner tt

dark:
	for corner in $(CORNERS); do signoff sim $(OUTSIDE) capture --corner $$corner || exit 1; done

capture:
	for corner in $(CORNERS); do \
	    signoff sim $(OUTSIDE) capture --corner $$corner --samples 30 && \
	    $(PYTHON) benches/tabulate.py $$corner || exit 1; \
	done

plots:
	$(PYTHON) doc/plots.py
