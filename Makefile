# Vouta quantizer

PYTHON ?= python3
IVERILOG ?= iverilog
COSIM = build/cosim
RTL = rtl/vouta_calibration.sv

.PHONY: all cosim convert test signoff pytest clean

all: cosim

# co-simulation libraries for d_cosim
cosim: $(COSIM)/vouta_cosim_top.vvp $(COSIM)/vouta_offset_top.vvp

$(COSIM)/vouta_cosim_top.vvp: $(RTL) rtl/vouta_cosim_top.sv
	mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s vouta_cosim_top $^

$(COSIM)/vouta_offset_top.vvp: $(RTL) rtl/vouta_offset_top.sv
	mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s vouta_offset_top $^

# whole quantizer converting at the typical corner
convert: cosim
	signoff sim signoff/vouta.toml convert --corner tt
	$(PYTHON) scripts/plot_convert.py build/signoff/vouta.sim.convert/spec/convert/tt doc/convert_tt.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run signoff/vouta.toml

test: cosim pytest signoff

clean:
	rm -rf build
