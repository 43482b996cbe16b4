# ============================================================================
# Makefile             build, simulate, test and sign off ilmix
# ============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conversion compression noise offset power

.PHONY: all build sim test signoff offset-200 plots layout layout-plot clean

all: test

# Python measurement package
build:
	python3 -m compileall -q measure

# Every bench at typical
sim: build
	signoff sim signoff/ilmix.toml $(BENCHES) --corner tt

# What CI runs
test: build
	python3 -m pytest -q tests
	$(MAKE) signoff
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Offset over 200 samples, outside CI
offset-200: build
	signoff sim signoff/ilmix.toml offset --corner tt --samples 200 --out build/offset-200

# Datasheet curves from the last whole run
plots:
	python3 doc/plots.py build/signoff/ilmix/report.json doc/plots

# Drawn core from the kit's PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/layout/ilmix_core.gds

# The core's configuration signs off this drawing
signoff: layout

build/layout/ilmix_core.gds: layout/ilmix_core.py
	$(KLAYOUT) -r layout/ilmix_core.py

# Picture of the drawn core
layout-plot: build/layout/ilmix_core.gds
	$(KLAYOUT) -r doc/layout_plot.py

clean:
	rm -rf build measure/__pycache__ tests/__pycache__

# LU.b and wide-line spacing of the drawn core
.PHONY: rules
rules:
	python3 -m rules build/layout/ilmix_core.gds
