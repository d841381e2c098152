# ==============================================================================
# Makefile  Sign-off, tests and outside runs of ginslice-frontend
# ==============================================================================
CONFIG  := signoff/ginslice.toml
OUTSIDE := benches/outside.toml
PYTHON  ?= python3
CORNERS := tt slow_hot slow_cold fast_hot fast_cold
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

PACKAGES := numpy scipy pytest klayout matplotlib

.PHONY: setup eye check test signoff stimulus rppdnoise leakage dark capture plots gds layout

# Python packages that the model, the tests and the plots import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# PRBS7 eye at the typical corner, its decision margin, and build/eye.png;
# the drawn cells are built first, since the macro benches simulate them
eye: setup layout
	signoff sim $(CONFIG) prbs --corner tt
	$(PYTHON) doc/plots.py eye build/signoff/ginslice.sim.prbs/spec/prbs/tt build/eye.png

# tests, the drawn cells, then the whole sign-off run of every configuration
check: setup test layout signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, and the target fails if any did.
signoff:
	status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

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

# The dark runs read the slice sinks by device name, which only the schematic keeps.
dark:
	for corner in $(CORNERS); do signoff sim $(OUTSIDE) capture --corner $$corner --schematic || exit 1; done

capture:
	for corner in $(CORNERS); do \
	    signoff sim $(OUTSIDE) capture --corner $$corner --schematic --samples 30 && \
	    $(PYTHON) benches/tabulate.py $$corner || exit 1; \
	done

# datasheet plots and the core picture from the last sign-off run
plots:
	$(PYTHON) doc/plots.py

# drawn slice and core in GDS
gds:
	rm -f build/layout/*.gds build/layout/*.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ginslice.tcl < /dev/null
	test -s build/layout/ginslice_core.gds && test -s build/layout/ginslice_tia.gds

# Magic's extraction without resistance, and the extracted netlists with
# parallel fingers merged that the macro benches simulate
layout: gds
	signoff extract layout/extract.toml ginslice_core ginslice_tia
	for cell in ginslice_core ginslice_tia; do \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/layout/$$cell.spice || exit 1; \
	done
