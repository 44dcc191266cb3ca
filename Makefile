# nakedflash build, runs and tests

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

.PHONY: all deps build layout layout-picture run test signoff pending review clean model-params

all: build

include mk/encoder.mk

deps:
	@$(PYTHON) -c "import pytest, numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy matplotlib

build: layout
	$(PYTHON) scripts/make_top.py
	$(PYTHON) scripts/encoder_spice.py

# The slice layout, held to the project's own LU.b and wide-line rules on the layers it uses
layout:
	$(PYTHON) layout/slice.py
	$(PYTHON) layout/rules.py build/gds/slice.gds slice --rules LU.b,M1,M2,M3

layout-picture: layout
	$(PYTHON) layout/picture.py build/gds/slice.gds doc/slice_layout.png

run: deps
	$(PYTHON) benches/codes.py

test: deps
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run -j $(JOBS) signoff/slice.toml
	$(SIGNOFF) run -j $(JOBS) signoff/nakedflash.toml

pending:
	@cat signoff/pending

# Model parameters at tt without mismatch, on the slice extracted by a sign-off simulation of the bias bench
model-params: build
	$(SIGNOFF) sim signoff/nakedflash.toml bias --corner tt -j 1
	$(PYTHON) scripts/model_params.py --netlist build/signoff/nakedflash.sim.bias/spec/bias/tt/cells.spice

clean:
	rm -rf build
