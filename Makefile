# nakedflash build, runs and tests

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

.PHONY: all deps build run test signoff pending review clean

all: build

include mk/encoder.mk

deps:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy

build:
	$(PYTHON) scripts/make_top.py
	$(PYTHON) scripts/encoder_spice.py

run: deps
	$(PYTHON) benches/codes.py

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run -j $(JOBS) signoff/nakedflash.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
