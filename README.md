# Vouta

Vouta is a 5-bit, 80 MS/s asynchronous sub-two-step quantizer for the loop of a
continuous-time sigma-delta ADC, built as hard IP on SKY130 with 1.8 V devices. Seven
first-stage StrongARM comparators find which of eight ranges holds the sampled input.
The range switches the ladder taps of three second-stage comparators through a
transmission-gate matrix, and these resolve the last two bits. There is no residue
subtractor and no feedback DAC. Every comparator has its own passive sample-and-hold
and its own 6-bit trim, which a SystemVerilog sequencer sets in a foreground
calibration of at most 64 cycles.

```
 VREFP ─ ladder 32 x R ─ VREFN       VINP VINN        CLK   IBIAS
   T4..T28 (pairs k, 32-k) ──► 7 x coarse_slice: sampled VINP VINN REFP REFN,
                                 four-input StrongARM, 6-bit cap trim ── C[7:1], CB[7:1] ─┬─► out
   T1..T31 ──► range_select: 8 gates, 48 TG ◄─────────────────────────────────────────────┘
                  │ REFP1..3, REFN1..3 (the fine capacitors' bottom plates themselves)
                  ▼
               3 x fine_slice: bottom-plate sampling, top plates at VCM,
                 preamplifier, StrongARM latch, 6-bit current trim ── F[3:1] ────────► out
 control: CLK ► sample clocks, PHI1; VALIDs ► DONE1; range gate ► starved delay ► PHI2; DONE2
 sequencer (rtl/vouta_calibration.sv): C, F ► CAL, trims, READY, ERROR[9:0]
```

The code is 4 x (first-stage outputs high) + (second-stage outputs high). Threshold k
(k = 1 to 31) lies at a differential input of (k - 16)/16 of the voltage between the
VREFP and VREFN pins, which is (k - 16) x 50 mV at 0.8 V, so a resistance in series
with either pin scales every threshold. The offset and trim rows are referred to that
division.

## Results

The first-stage slice is drawn (layout/coarse_slice.py) and every quantizer row
simulates its extracted netlist (capacitance only), with the other blocks as
schematics with estimated wire loads. The real-number model takes its parameters from
block runs at each corner, on the same netlists, and is calibrated by the sequencer
RTL. The convert, delay and ramp benches read the held comparator outputs at each
capture edge, with a kit flop's pins as their load, and count the ones in Python, by the
encoder's rule (the power bench clocks them into kit flops); the model and logic benches read the code from
rtl/vouta_logic.sv. `signoff/pending` lists every row that is not met, with its
reason, and the items found on the way.

Each figure below is the worst over the corners and mismatch samples that the row
names, from `.ci/run` on a clean clone of 36124ff, whose circuits the release keeps, with an empty HOME (SIGNOFF PASS for
signoff/coarse_slice.toml, SIGNOFF OPEN for signoff/vouta.toml, whose one failing row,
the project row memory, is on the pending list). The figures in brackets come from the
same run, and the sweeps from the `signoff sim` runs named in doc/design_notes.rst. doc/datasheet.rst gives every row at every corner.

| Row | Limit | Figure | Worst at | Met | Source |
|---|---|---|---|---|---|
| convert_typical | at most 0 errors | 0 | tt | yes | transistors, drawn slice |
| convert | at most 0 errors | 0 | tt, ss, ff | yes | transistors, drawn slice |
| delay | at most 5.0 ns | 4.856 ns | ss, -40 C | yes | transistors, drawn slice |
| delay_100m (stretch) | at most 4.0 ns | no value at ss, -40 C (a code wrong after a far jump); 4.388 ns at ss, 85 C | ss | no | transistors, drawn slice |
| offset_coarse | at most 4.0 mV | 3.875 mV | ss, sample 4 | yes | transistors, drawn slice |
| offset_coarse_raw (reported) | | 25.6 mV | | | transistors, drawn slice |
| offset_fine | at most 4.0 mV | 1.375 mV (ss 1.375 mV, ff 1.375 mV) | tt, sample 1 | yes | transistors, schematic |
| offset_fine_top (project row) | at most 4.0 mV | 1.625 mV | ff, sample 3 | yes | transistors, drawn slice |
| offset_fine_raw (reported) | | 27.9 mV | | | transistors, schematic |
| trim_coarse | at least 40 mV | 41.375 mV | ss | yes | transistors, drawn slice |
| trim_fine | at least 40 mV | 44.625 mV | ss | yes | transistors, schematic |
| ramp_hits_min | at least 2 | 3 | tt, ss, ff | yes | transistors, drawn slice |
| ramp_hits_max | at most 6 | 5 | tt, ss, ff | yes | transistors, drawn slice |
| ramp_reversals | at most 0 | 0 | tt, ss, ff | yes | transistors, drawn slice |
| power | at most 2.0 mW | 1.375 mW, counting the macro, ladder, bias and ten output flops, not the rest of vouta_logic | tt | yes | transistors, drawn slice |
| power_stretch (stretch) | at most 1.2 mW | 1.375 mW, counting the macro, ladder, bias and ten output flops, not the rest of vouta_logic | tt | no | transistors, drawn slice |
| sndr | at least 28.5 dB | 31.054 dB | ss, sample 2 | yes | model |
| model_delay | at most 15 % | 6.725 % (tt 5.452 %, ff 6.66 %) | ss | yes | model against transistors, drawn slice |
| logic_bench | at most 0 failures | 0 | | yes | RTL in Icarus |
| logic_reset | at most 0 unknown outputs | 0 | | yes | RTL in Icarus |
| flow_violations | at most 0 | 0 | | yes | routed netlist |
| flow_setup_slack | at least 0 ns | 0.184 ns | slow corner | yes | routed netlist in OpenSTA |
| flow_hold_slack | at least 0 ns | 0.276 ns | fast corner | yes | routed netlist in OpenSTA |
| memory (project row) | at most 1.0 mV | 9.939 mV (ss 85 C 2.195 mV, tt 0.589 mV, ff 0.221 mV) | ss, -40 C | no, pending | transistors, drawn slice |

The comparator outputs C1 to C7 and F1 to F3 hold each decision until the next
sampling edge and clear just after it, so the logic captures them with 1.39 ns of
setup and 6.46 ns of hold at the pin at 80 MS/s. An output whose comparator has not
decided reads low. The logic's slack rows close on that window
(doc/attempts/flow_slack.rst).

Calibration runs each comparator's conversion sequence with its references in place
of the input, and a half-step unit that acts only in calibration centres the search,
so the residuals now lie on both sides of zero. The offset benches measure 4 mismatch
samples and print every comparator's signed residual. The offset_fine bench's range
lines rise and clear with a fixed pulse. The project row offset_fine_top carries the
seven first-stage slices on the shared clocks, bias and ladder, calibrated with the
second stage, so its range lines, DONE1 and PHI2 come from the first-stage decisions,
as in the quantizer. The second stage's bottom plates are its reference lines: they
track the input, float at the sampling edge and move only onto the taps of their
range. PHI2 follows the gate that joins them to their taps, so they settle for the same
time in calibration and in conversion, and the top-plate pfets open before any
first-stage switch. On offset_fine_top the thresholds at ranges 0 and 7 follow range
4's, where calibration runs, within 0.33 mV on average at tt, ss and ff, and the
comparator whose input carries the first-stage switches reads 0.88 mV lower at range 7
at ff (`signoff sim` on 618f2cb, whose circuit differs from the release only in RANGED's wait for comparator 4). The design notes ("Reference lines on the plates"
and "Calibration among the first-stage slices") and doc/attempts/offset_fine.rst give
each step and its runs.

The drawn slice's own configuration (signoff/coarse_slice.toml) passed whole in the
same run: DRC clean, LVS match, 2267.9 um2, trim_coarse on the extracted slice, and its
planted layout fault caught. All four planted faults were caught. The run took
68 min 15 s and 443.8 CPU-minutes (doc/attempts/ci_time.rst; signoff/pending,
ci_time).

The memory row measures how far each first-stage comparator's held input and reference
differences lie, after a far jump, from the same level's steady state. It is met at tt
and ff. At ss the circuit remembers its previous sample by up to 9.9 mV at -40 C, all of
it on the input pair: the first stage tracks for only 6.25 ns. The reference pair is
within 0.51 mV at every corner, since the second stage's plates became its reference
lines (design notes, "Memory of the previous sample" and "Reference lines on the
plates").

![the drawn first-stage slice](doc/coarse_slice_layout.png)

The model's spectrum at ss, mismatch sample 1 (`make spectrum_plot`, on 93cb876):

![spectrum of the model at ss](doc/model_spectrum_ss.png)

The codes of the convert bench at tt, as plotted by `make convert` on the first circuit (schematic slice), before the changes above:

![codes of the convert bench at tt](doc/convert_tt.png)

## Blocks

| File | Block |
|---|---|
| cells/ladder.spice | 32 res_high_po segments of 125 ohm, 200 uA, with the mid tap and the first-stage taps decoupled |
| cells/coarse_slice.spice | first-stage comparator with its four sampling switches and capacitors, its trim and the trim's half-step unit for calibration |
| cells/fine_slice.spice | second-stage comparator whose bottom plates are its reference lines: input and calibration switches on the plates, preamplifier, latch, current trim with long cascodes and its half-step unit |
| cells/range_select.spice | range decode, no range while the first stage resets and none once the second stage has decided, the 48 reference switches, and RANGED once a range gate has closed |
| cells/control.spice | clocks, bias reference, DONE1, PHI2 delay from RANGED, DONE2, and the second stage's track from DONE2 |
| cells/output_hold.spice | a set-clear latch behind each comparator, holding C1 to C7 and F1 to F3 until the next sampling edge |
| cells/vouta.spice | top subcircuit vouta |
| layout/coarse_slice.py | drawn first-stage slice (klayout.db script, writes build/gds/coarse_slice.gds) |
| rtl/vouta_calibration.sv | calibration sequencer |
| rtl/vouta_encoder.sv | thermometer to binary encoder (counts the ones) |
| rtl/vouta_logic.sv | output logic: output register, encoder and sequencer |
| rtl/vouta_cosim_top.sv, rtl/vouta_offset_top.sv | d_cosim tops for the ramp and offset benches (the offset top also builds with a search one code below each trim) |
| model/vouta_model.sv | real-number model of the macro, and its testbench model/vouta_model_tb.sv |
| benches/vouta_bench.inc, benches/pin_loads.inc, benches/output_register.inc | surroundings of the whole-quantizer decks: the convert, delay and ramp benches load the output pins and read them at the capture edges, the power and datasheet benches clock them into kit flops |
| benches/model.py | model bench: block runs at the corner, then the model with the sequencer |
| benches/plate_probe.sp, benches/plate_probe.py | the second stage's lines and plates at PHI2 against their settled values, in calibration and at ranges 0, 4 and 7 |
| benches/logic.py, benches/logic/ | the logic's self-checking bench around the model, and its reset test |
| flow/ | the logic through the stock OpenROAD flow (flow/flow.sh, SDC and configuration) |
| doc/datasheet.rst | the datasheet |

## Use

You need the machine's tools on PATH: ngspice 45 with its d_cosim code model, Icarus
Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts at $FLOW_HOME, Python 3 with
numpy (and matplotlib for the plots), and `signoff`, the project's sign-off command. Only the
last line `SIGNOFF PASS` of `signoff run` means signed off; `SIGNOFF OPEN` means every
failure is on the pending list.

Set up on a fresh machine and run the whole quantizer converting 34 levels at the
typical corner, which prints what it is doing every 30 s, then the codes, and writes
doc/convert_tt.png:

    python3 -m pip install numpy pytest matplotlib && make convert

Run the tests and the sign-off, as CI does (.ci/run installs the packages and calls
`make test`):

    python3 -m pip install numpy pytest && make test

`make test` builds the co-simulation libraries and the slice's GDS, runs the
measurement tests with pytest, and runs `signoff run` on signoff/coarse_slice.toml
(the drawn slice: DRC, LVS, extraction and its trim row) and on signoff/vouta.toml
(every row of the quantizer, with the extracted slice in place of its schematic).

Five longer sweeps stay outside CI, and their results are kept in
doc/design_notes.rst with the run that made them:

| Target | What it runs |
|---|---|
| `make crossings` | trim_coarse and trim_fine at ss 1.71 V 85 C, ff 1.71 V -40 C and 85 C and with the passives against the transistors, and delay with the passives against the transistors (benches/crossings.toml) |
| `make common_mode` | the ramp at ss and ff with the input common mode 10 mV low and high |
| `make offset_sweep` | offset_coarse and offset_fine over 16 mismatch samples at ss and ff, each with a search one code below every calibrated trim for the local step (benches/offset_step.toml) |
| `make offset_history` | both offset benches at tt, ss and ff over 4 samples, searching each stop code after a decision forced high and after one forced low (benches/offset_step.toml) |
| `make offset_fine_top` | offset_fine_top, the second stage among the seven first-stage slices, at tt and ss over 4 samples (CI runs it at ff) |
| `make fine_residual` | the second stage's residual in the whole quantizer at ff over 4 samples: the sequencer calibrates all ten comparators, then each second-stage threshold is bisected at ranges 0, 4 and 7 on the quantizer's own input and outputs; `DWELL=3` runs three conversions at each trial and reads the last (benches/datasheet.toml) |

The results of all five, failures too, are in the design notes with the run that
made each.

The datasheet's own runs and plots are make targets as well: `make overdrive`,
`make kickback`, `make power_blocks`, `make plate_probe`, `make ramp_plot` and
`make spectrum_plot`, and
`make flow` and `make logic` run the logic's flow and bench alone.
