# ============================================================================
# Makefile             build, simulate, test and sign off ilmix
# ============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conversion compression noise offset power

.PHONY: all build sim test signoff offset-200 plots clean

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

clean:
	rm -rf build measure/__pycache__ tests/__pycache__

# Branch currents and saturation margins on the schematic, every corner of margins.toml
.PHONY: diagnostic
diagnostic: build
	signoff sim signoff/margins.toml diagnostic -j 3 --out build/diagnostic
