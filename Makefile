# nakedflash build, runs and tests

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

.PHONY: all deps build layout layout-picture run test signoff pending review clean

all: build

include mk/encoder.mk

deps:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy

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

clean:
	rm -rf build
