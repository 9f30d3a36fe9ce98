# ------------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets for Bucina
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build tables cosim layout extract picture antenna model flow routed-picture test tune wake seq blocks crossings bank dualplot noise \
        twotone seqpower pdstep modeedge signoff clean

all: build

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------
build: tables cosim extract flow model

tables:
	$(PYTHON) tools/gmid.py build/gmid

cosim:
	$(PYTHON) benches/cosim/build.py build/cosim

layout:
	$(PYTHON) layout/core.py build/gds
	$(PYTHON) layout/modecap.py build/gds

extract: layout
	$(SIGNOFF) extract layout/extract.toml core
	$(PYTHON) tools/fingers.py build/extracted/core.spice build/extracted/core.merged.spice
	$(SIGNOFF) extract layout/extract_blocks.toml modecap
	$(PYTHON) tools/fingers.py build/extracted/modecap.spice build/extracted/modecap.merged.spice

antenna: layout
	$(PYTHON) tools/antenna.py build/gds/core.gds core

picture: layout
	$(PYTHON) tools/layout_png.py build/gds/core.gds doc/figures/core_layout.png
	$(PYTHON) tools/layout_png.py build/gds/modecap.gds doc/figures/modecap_layout.png 800x400

model:
	mkdir -p build/models
	openvaf models/bucina.va -o build/models/bucina.osdi

flow:
	bash flow/flow.sh build/flow

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

tune: extract
	SIGNOFF_NETLIST=build/extracted/core.merged.spice $(PYTHON) benches/tune.py --plot
	cp build/tune_response.png doc/figures/response_tt.png

wake: cosim extract
	SIGNOFF_NETLIST=build/extracted/core.merged.spice $(PYTHON) benches/startup.py --plot
	cp build/startup_wake.png doc/figures/wake_tt.png

seq:
	$(PYTHON) benches/seq.py

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------
blocks:
	$(PYTHON) tools/blocks.py lna,bias,buffer,qdac tt,slow,slow_hot,fast

crossings: extract
	$(PYTHON) tools/blocks.py margin,lna,bias,buffer,qdac crossings --extracted

dualplot: extract
	SIGNOFF_NETLIST=build/extracted/core.merged.spice $(PYTHON) tools/dualplot.py

bank: extract
	$(PYTHON) tools/bank.py --extracted

noise: extract
	$(PYTHON) tools/blocks.py noise slow_hot --extracted

twotone: extract
	$(PYTHON) tools/blocks.py twotone tt,slow,slow_hot,fast --extracted

seqpower: flow extract
	$(PYTHON) tools/seqpower.py slow

pdstep: flow extract
	$(PYTHON) tools/pdstep.py fast

modeedge: extract
	$(PYTHON) tools/modeedge.py

routed-picture: flow
	$(PYTHON) tools/layout_png.py build/flow/bucina_seq.gds doc/figures/sequencer_routed.png 480x480 --no-fill

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: build
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
