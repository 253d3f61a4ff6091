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
                  │ REFP1..3, REFN1..3 (to the fine capacitors' bottom plates)
                  ▼
               3 x fine_slice: bottom-plate sampling, top plates at VCM,
                 preamplifier, StrongARM latch, 6-bit current trim ── F[3:1] ────────► out
 control: CLK ► sample clocks, PHI1; VALIDs ► DONE1 ► starved delay ► PHI2; DONE2
 sequencer (rtl/vouta_calibration.sv): C, F ► CAL, trims, READY, ERROR[9:0]
```

The code is 4 x (first-stage outputs high) + (second-stage outputs high). Threshold k
(k = 1 to 31) lies at a differential input of (k - 16) x 50 mV.

## Results

Every figure below comes from the schematic (transistors with estimated wire loads),
from the run `signoff run signoff/vouta.toml` of this commit (its report is
build/signoff/vouta/report.json). No layout is drawn and the real-number model is not
built yet. `signoff/pending` lists every row that is not met or not built, with its
reason. Each figure is the worst over the corners and mismatch samples that the row
names.

| Row | Limit | Figure | Worst at | Met |
|---|---|---|---|---|
| convert_typical | at most 0 errors | 0 | tt | yes |
| convert | at most 0 errors | 0 | tt, ss, ff | yes |
| delay | at most 5.0 ns | 4.84 ns where printed; no value at ff, 85 C (two wrong codes) | ss, -40 C; ff, 85 C | no |
| delay_100m (stretch) | at most 4.0 ns | 4.84 ns | ss, -40 C | no |
| offset_coarse | at most 4.0 mV | 4.875 mV | ff, sample 4 | no |
| offset_coarse_raw (reported) | | 20.6 mV | ff, sample 2 | |
| offset_fine | at most 4.0 mV | 4.875 mV | ss, sample 3 | no |
| offset_fine_raw (reported) | | 22.6 mV | ss, sample 4 | |
| trim_coarse | at least 40 mV | 40.6 mV | ss | yes |
| trim_fine | at least 40 mV | 41.9 mV | ss | yes |
| ramp_hits_min | at least 2 | 3 | tt, ss, ff | yes |
| ramp_hits_max | at most 6 | 5 | tt, ss, ff | yes |
| ramp_reversals | at most 0 | 0 | tt, ss, ff | yes |
| power | at most 2.0 mW | 1.05 mW | tt | yes |
| power_stretch (stretch) | at most 1.2 mW | 1.05 mW | tt | yes |
| sndr, model_delay, logic_*, flow_* | | not built | | no |

The codes of the convert bench at tt, from the same run:

![codes of the convert bench at tt](doc/convert_tt.png)

## Blocks

| File | Block |
|---|---|
| cells/ladder.spice | 32 res_high_po segments of 250 ohm, 100 uA |
| cells/coarse_slice.spice | first-stage comparator with its four sampling switches and capacitors and its trim |
| cells/fine_slice.spice | second-stage comparator with bottom-plate sampling, preamplifier, latch and current trim |
| cells/range_select.spice | range decode and the 48 reference switches |
| cells/control.spice | clocks, bias reference, DONE1, PHI2 delay and DONE2 |
| cells/vouta.spice | top subcircuit vouta |
| layout/coarse_slice.py | drawn first-stage slice (klayout.db script, writes build/gds/coarse_slice.gds) |
| rtl/vouta_calibration.sv | calibration sequencer |
| rtl/vouta_cosim_top.sv, rtl/vouta_offset_top.sv | d_cosim tops for the ramp and offset benches |

## Use

You need the machine's tools on PATH: ngspice 45 with its d_cosim code model, Icarus
Verilog, Python 3 with numpy, and `signoff`, the project's sign-off command. Only the
last line `SIGNOFF PASS` of `signoff run` means signed off; `SIGNOFF OPEN` means every
failure is on the pending list.

Set up on a fresh machine and run the whole quantizer converting 34 levels at the
typical corner, which prints the codes and writes doc/convert_tt.png:

    python3 -m pip install numpy pytest matplotlib && make convert

Run the tests and the sign-off, as CI does (.ci/run installs the packages and calls
`make test`):

    python3 -m pip install numpy pytest && make test

`make test` builds the co-simulation libraries and the slice's GDS, runs the
measurement tests with pytest, and runs `signoff run` on signoff/coarse_slice.toml
(the drawn slice: DRC, LVS, extraction and its trim row) and on signoff/vouta.toml
(every row of the quantizer, with the extracted slice in place of its schematic).

Three longer sweeps stay outside CI, and their results are kept in
doc/design_notes.rst with the run that made them:

| Target | What it runs |
|---|---|
| `make crossings` | trim_coarse, trim_fine and delay at ss 1.71 V 85 C, ff 1.71 V -40 C and 85 C, and with the passives against the transistors (benches/crossings.toml) |
| `make common_mode` | the ramp at ss and ff with the input common mode 10 mV low and high |
| `make offset_sweep` | offset_coarse and offset_fine over 16 mismatch samples at ss and ff |
