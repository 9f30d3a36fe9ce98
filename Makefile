# ------------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets for Bucina
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build tables cosim test tune wake seq signoff clean

all: build

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------
build: tables cosim

tables:
	$(PYTHON) tools/gmid.py build/gmid

cosim:
	$(PYTHON) benches/cosim/build.py build/cosim

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

tune:
	$(PYTHON) benches/tune.py --plot

wake: cosim
	$(PYTHON) benches/startup.py --plot

seq:
	$(PYTHON) benches/seq.py

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: build
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
