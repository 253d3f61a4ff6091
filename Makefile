# Vouta quantizer

PYTHON ?= python3
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
COSIM = build/cosim
RTL = rtl/vouta_calibration.sv

.PHONY: all cosim cosim_step cosim_history offset_history offset_fine_top fine_residual FORCE convert layout layout-plot flow test signoff pytest logic clean crossings common_mode offset_sweep
.PHONY: overdrive kickback power_blocks ramp_plot spectrum_plot memory_100m plate_probe

all: cosim

# co-simulation libraries for d_cosim
cosim: $(COSIM)/vouta_cosim_top.vvp $(COSIM)/vouta_offset_coarse.vvp $(COSIM)/vouta_offset_fine.vvp \
	$(COSIM)/vouta_offset_fine_top.vvp

$(COSIM)/vouta_cosim_top.vvp: $(RTL) rtl/vouta_cosim_top.sv
	mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -o $@ -s vouta_cosim_top $^

# the offset top, once for each stage and variant
# The rows' builds search the residual, the step builds add a search one code below each
# trim, and the history builds search after forced decisions in place of the residual.
# The top-level fine build searches its raw offsets at range 4 alone.
OFFSET_coarse = -P vouta_offset_top.FINE=0
OFFSET_fine = -P vouta_offset_top.FINE=1
OFFSET_coarse_step = $(OFFSET_coarse) -P vouta_offset_top.LOCAL_STEP=1
OFFSET_fine_step = $(OFFSET_fine) -P vouta_offset_top.LOCAL_STEP=1
OFFSET_fine_top = $(OFFSET_fine) -P vouta_offset_top.RAW_ALL_RANGES=0
OFFSET_coarse_history = $(OFFSET_coarse) -P vouta_offset_top.HISTORY=1
OFFSET_fine_history = $(OFFSET_fine) -P vouta_offset_top.HISTORY=1

# the whole quantizer's calibration and second-stage searches, built for make fine_residual
# It is built on every call, with DWELL conversions at each trial (make fine_residual DWELL=3).
DWELL ?= 1
$(COSIM)/vouta_residual_top.vvp: $(RTL) rtl/vouta_residual_top.sv FORCE
	mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -P vouta_residual_top.DWELL=$(DWELL) -o $@ -s vouta_residual_top $(RTL) rtl/vouta_residual_top.sv

FORCE:

cosim_step: $(COSIM)/vouta_offset_coarse_step.vvp $(COSIM)/vouta_offset_fine_step.vvp
cosim_history: $(COSIM)/vouta_offset_coarse_history.vvp $(COSIM)/vouta_offset_fine_history.vvp

$(COSIM)/vouta_offset_%.vvp: $(RTL) rtl/vouta_offset_top.sv
	mkdir -p $(COSIM)
	$(IVERILOG) -g2012 $(OFFSET_$*) -o $@ -s vouta_offset_top $^

# whole quantizer converting at the typical corner
# signoff prints nothing until the run ends, so a line every 30 s shows that it is alive.
convert: cosim layout
	@echo "convert: simulating 35 cycles of the whole quantizer at tt on one core"
	@signoff sim signoff/vouta.toml convert --corner tt & run=$$!; seconds=0; \
	while sleep 30; kill -0 $$run 2>/dev/null; do \
	  seconds=$$((seconds + 30)); echo "convert: still simulating, $$seconds s so far"; \
	done; wait $$run
	@echo "convert: plotting the codes into doc/convert_tt.png"
	$(PYTHON) scripts/plot_convert.py build/signoff/vouta.sim.convert/spec/convert/tt doc/convert_tt.png

# drawn first-stage slice, never committed
layout: build/gds/coarse_slice.gds

build/gds/coarse_slice.gds: layout/coarse_slice.py
	$(PYTHON_EXE) layout/coarse_slice.py

layout-plot: build/gds/coarse_slice.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/coarse_slice_layout.png

# output logic through the stock ORFS flow, started afresh because ORFS does not
# rebuild a stage when only the design configuration changes
flow:
	rm -rf build/flow
	SIGNOFF_DIR=build/flow bash flow/flow.sh

pytest:
	$(PYTHON) -m pytest -q tests

# sequencer bench around the model and the reset test, in Icarus
logic:
	$(PYTHON) benches/logic.py

# the quantizer's rows simulate the drawn slice, so the GDS comes first
# The slice's run takes about a minute, so it runs beside the quantizer's and its log
# is printed once both have ended.
signoff: cosim layout
	@mkdir -p build
	@echo "signoff: signoff/coarse_slice.toml runs alongside, its log follows at the end"
	@signoff run signoff/coarse_slice.toml > build/coarse_slice_signoff.log 2>&1 & slice=$$!; \
	signoff run signoff/vouta.toml; quantizer=$$?; \
	wait $$slice; drawn=$$?; cat build/coarse_slice_signoff.log; \
	echo "signoff: coarse_slice exit $$drawn, vouta exit $$quantizer"; \
	[ $$drawn -eq 0 ] && [ $$quantizer -eq 0 ]

test: cosim layout pytest signoff

# Sweeps outside CI, each recorded in doc/design_notes.rst with its run

# each block's shortest bench at the crossings of the specification's ranges
# The delay row already runs both temperature ends at 1.71 V, so it adds only the
# passives set against the transistors.
crossings: cosim layout
	signoff sim benches/crossings.toml trim_coarse trim_fine --corner ss_hot,ff_cold,ff_hot,ss_low_rc,ff_high_rc --out build/signoff/crossings_trim
	signoff sim benches/crossings.toml delay --corner ss_low_rc,ff_high_rc --out build/signoff/crossings_delay

# the ramp with the input common mode 10 mV high and low
common_mode: cosim layout
	signoff sim signoff/vouta.toml ramp --corner ss,ff --at cm_error=-0.01,0.01 --out build/signoff/common_mode

# the delay deck's memory cycles at 100 MS/s, at both temperature ends of every corner
# The memory row runs them at 80 MS/s only; cycles=19 makes the deck run them at 100 MS/s.
memory_100m: cosim layout
	signoff sim signoff/vouta.toml delay --corner tt,ss,ff --at fs=1e8 --at cycles=19 -j 6 --out build/signoff/memory_100m

# sixteen mismatch samples of both offset benches, each with the step at its stop code
# The step decks draw the same samples as the rows' decks, whose devices they share.
offset_sweep: cosim_step layout
	signoff sim benches/offset_step.toml offset_coarse_step offset_fine_step --corner ss,ff --samples 16 --out build/signoff/offset_sweep

# the second stage among the first-stage slices at tt and ss, where CI does not run it
offset_fine_top: cosim layout
	signoff sim signoff/vouta.toml offset_fine_top --corner tt,ss --samples 4 -j 8 --out build/signoff/offset_fine_top

# the second stage's residual in the whole quantizer at ff, calibrated by the sequencer
# One run takes about 31 minutes on one core, and about 83 with DWELL=3.
fine_residual: $(COSIM)/vouta_residual_top.vvp layout
	signoff sim benches/datasheet.toml fine_residual --corner ff --samples 4 -j 4 --out build/signoff/fine_residual_dwell$(DWELL)

# whether a read at the stop code depends on the decision before it
offset_history: cosim_history layout
	signoff sim benches/offset_step.toml offset_coarse_history offset_fine_history --corner tt,ss,ff --samples 4 --out build/signoff/offset_history

# Datasheet runs outside CI, each from benches/datasheet.toml

# delay against overdrive around thresholds 16 and 12
# The thresholds are bisected first, after a jump from each end, because they move with
# the previous sample. Each overdrive run then places its levels from them.
overdrive: layout
	signoff sim benches/datasheet.toml threshold --corner ss --at threshold=16,12 -j 2 --out build/signoff/threshold_ss
	for k in 16 12; do \
	  signoff sim benches/datasheet.toml overdrive --corner ss \
	    $$($(PYTHON) scripts/threshold_offsets.py build/signoff/threshold_ss $$k) \
	    --out build/signoff/overdrive_ss/$$k & \
	done; wait
	$(PYTHON) scripts/plot_overdrive.py build/signoff/overdrive_ss doc/overdrive_ss.png

# fine plate and line errors at PHI2, in calibration and at ranges 0, 4 and 7
plate_probe: layout
	signoff sim benches/datasheet.toml plate_probe --corner tt,ss,ff -j 3 --out build/signoff/plate_probe

# input kickback at every corner, and the sampling edges after TOP
kickback: layout
	signoff sim benches/datasheet.toml kickback --corner tt,ss,ff -j 3 --out build/signoff/kickback

# power of each block beside the whole quantizer's
power_blocks: layout build/power/vouta_blocks.spice
	signoff sim benches/datasheet.toml power power_blocks --corner tt -j 2 --out build/signoff/power_blocks

build/power/vouta_blocks.spice: cells/vouta.spice scripts/split_supplies.py
	mkdir -p build/power
	$(PYTHON) scripts/split_supplies.py $< $@

# code histogram and DNL of the calibrated ramp
ramp_plot: cosim layout
	signoff sim signoff/vouta.toml ramp --corner tt --out build/signoff/ramp_tt
	$(PYTHON) scripts/plot_ramp.py build/signoff/ramp_tt/spec/ramp/tt doc/ramp_tt.png

# spectrum of the model at ss, mismatch sample 1, as the sndr row runs it
spectrum_plot: cosim layout
	signoff sim signoff/vouta.toml model --corner ss --samples 2 -j 2 --out build/signoff/model_ss
	$(PYTHON) scripts/plot_spectrum.py build/signoff/model_ss/spec/model/ss_sample_1/model/codes.txt \
	  "model at ss, 1.71 V, -40 C, mismatch sample 1" doc/model_spectrum_ss.png

clean:
	rm -rf build
