# encoder netlist and proof

PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

ENCODER_BUILD = build/encoder
ENCODER_KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: encoder-spice encoder-proof encoder-capture

encoder-spice:
	$(PYTHON) scripts/encoder_spice.py

encoder-proof:
	mkdir -p $(ENCODER_BUILD)
	$(IVERILOG) -g2012 -s encoder_tb -o $(ENCODER_BUILD)/encoder_tb.vvp \
	  $(ENCODER_KIT_VERILOG)/sg13g2_udp.v $(ENCODER_KIT_VERILOG)/sg13g2_stdcell.v \
	  rtl/encoder.sv tb/encoder_tb.sv
	$(VVP) -n $(ENCODER_BUILD)/encoder_tb.vvp

# The deck includes cells/encoder.spice by a path relative to the repository
# root, so it must run from here.
encoder-capture:
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit $(NGSPICE) -b benches/encoder_capture.sp
