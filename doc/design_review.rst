Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan and worked concrete cases by hand. Each finding below is
carried by the circuits, and the last column names the bench or run of this project
that covers it. A bench that is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain transmission gate passing 0.9 to 1.0 V at ss, -40 C, 1.71 V has both
       devices below threshold, so tracking and reference settling take 2 to 20 ns.
     - critical
     - Sampling, calibration and range switches are nfet_01v8_lvt and pfet_01v8_lvt.
       The plan put their bodies on the driving side. Those of the first stage and of
       the range switches now sit on the rails (see the changes below).
     - trim_fine and trim_coarse switch runs at ss; delay at ss, 1.71 V
   * - R2
     - A fine comparator calibrated at range 4 and used at range 0 or 7 sees a
       different pair weighting and switch injection, up to 14 mV sigma.
     - critical
     - Bottom-plate sampling in fine_slice: top plates held at VCM by a switch that
       opens first, bottom plates sample VIN and then take the references.
     - offset_fine at ranges 0, 4 and 7; trim_fine at ranges 0, 4 and 7
   * - R3
     - Coarse comparator 1 moves 66 to 100 mV when its floating input gates take
       more channel charge than the stiff reference gates.
     - critical
     - coarse_slice samples its two taps on their own capacitors through switches
       identical to the input ones, opened by the same edge.
     - trim_coarse (code 32 at thresholds 4, 16 and 28); convert at every corner
   * - R4
     - One capacitor trim step scales with the pair's overdrive, 2.1 times over
       corners and 3.8 times over positions, leaving more than 4 mV.
     - critical
     - Clocked tail mirrored from IBIAS through the slice's bias port, and a fine trim
       unit mirrored from the same bias so that it tracks the preamplifier's gm.
     - trim_coarse and trim_fine at codes 0, 15, 16, 31, 32, 47, 48 and 63
   * - R5
     - The delay path at ss, 1.71 V, 85 C overruns its budget in the gates, the clock
       path, the reference settling and the missing preamplifier pole.
     - major
     - Timing rebuilt with those figures, fine preamplifier pole 0.15 ns or less, no
       decoupling on fine taps, PHI2 delay starved by a mirror of the bias current.
     - delay at 1.71 V and both temperature ends at every process corner; delay_100m
   * - R6
     - A 72-bit sequencer port through d_cosim loses every bit above 31.
     - critical
     - Co-simulation tops whose ports are 6 bits a comparator, bench logic in the same
       top, bridge edges of 10 ps to 50 ps and a d_cosim delay of 200 ps (see the
       changes below).
     - ramp and the offset benches compare every trim node with the reported code;
       tests/cases/cosim_smoke.sp
   * - R7
     - A comparator with +41 mV of raw offset went back to code 32.
     - major
     - The sequencer keeps code 0 or 63 and sets its error bit, never returns to 32,
       and ends once every counter has stopped or after 64 reads.
     - The sequencer's self-checking bench (pending), tests/cases/cosim_smoke.sp
   * - R8
     - 1,450 MOSFETs with ten decisions a cycle take 65 to 95 minutes for one ramp.
     - critical
     - Trim inputs through bridges and resistors, KLU, only measured nodes saved,
       calibration ending when every counter stops, 9-step bisection, 4 mismatch
       samples.
     - The run times recorded in doc/design_notes.rst and CI's own run time
   * - R9
     - Switch pedestals at trim code 32 moved the end thresholds 12 to 24 mV.
     - major
     - Pedestals cancel pair by pair through R2 and R3, every switch is open before
       any gate is kicked, and the first-stage switches are no larger than the hold
       needs.
     - trim_coarse and trim_fine (code 32); convert at every corner

Changes to the plan
-------------------

The measurements below moved the design away from the plan. Each change was checked
as the plan was: by the failing case, its fix and the run that covers it. The design
notes give the waveforms behind each.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20

   * - Failing case
     - Change
     - Covered by
   * - Switch bodies on the driving side forward-bias the drain junction of an open
       switch once its two sides lie apart (a CAL switch of comparator 7 with its body
       at 1.2 V and its drain at the input, a range switch with its body at one tap and
       its drain at another). The junctions leak the ladder taps into the input, most
       at ff and 85 C.
     - Every switch of the first-stage slices and of range_select has its nfet body
       at VSS and its pfet body at VDD. The fine slices keep the plan's bodies for
       now: with their input and reference switches on the rails as well, an 8-sample
       ramp took more than 19 minutes instead of 7, and the case stays open for them.
     - convert and ramp at every corner
   * - The first-stage switches were sized for 1.6 kohm, five times below what a 65 fF
       hold needs, and their charge kicked VINP by 130 mV and the taps by 70 mV as
       they opened. With REFON and PHI1 rising before SMPIB, the end thresholds moved
       by 23 mV at tt.
     - Switches of nfet w=1 and pfet w=1.5 (l=0.35). REFON rises only after SMPIB,
       and PHI1 only after SMPB, SMPIB and SMPCB are all high.
     - convert and delay at every corner
   * - The sequencer stopped its counters and ended the calibration on the read that
       arrived 1.25 ns before the edge, through the stop logic of all ten counters into
       CAL and READY, which the output logic's flow cannot time at its slow corner.
     - Each decision only selects between counter results prepared from the registers,
       and CAL and READY follow the registered stop flags, one read after the last
       counter stopped. A calibration still ends on the 64th read at the latest, and
       no trim code changes.
     - logic_bench (the read count of every case); ramp and offset benches; the flow
   * - A d_cosim delay of 10 ps, below the deck's largest time step, makes d_cosim cut
       steps that Icarus has already passed, and Icarus reports time reversals that
       void the run.
     - d_cosim delay of 200 ps with a largest step of 100 ps. The bridges keep their
       10 ps and 50 ps edges, and the sequencer's outputs change 200 ps after its clock
       edge, well inside the 12.5 ns cycle.
     - ramp, offset_coarse and offset_fine

Review of the first circuit
---------------------------

The first circuit was reviewed as built, and the changed plan with it, by a reviewer
who had no part in either. Each finding below is carried by the circuits now, and the
last column names the run that covers it. Figures are given in the design notes with
the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - REFON joined the fine bottom plates to lines that still held the previous
       range, and a fixed 2.3 ns PHI2 delay paid for that swing (4.84 ns at ss,
       1.71 V, -40 C).
     - major
     - REFON closes on DONE1, the lines are parked on range 4 until comparator 4
       resolves, and the starved PHI2 delay is sized for the line settling (4.77 ns at
       ss, -40 C on the drawn slice).
     - delay and delay_100m at every corner on the drawn slice; the delay bench puts
       a full-scale conversion of the opposite sign before each near-threshold one
   * - R11
     - The fine input switches opened on SMPI with the first-stage ones, so their
       charge reached first-stage holds that still conducted, and calibration (SMPI
       low) saw none of it.
     - critical
     - The fine input switches have their own clock (SMPF) that opens once every
       first-stage switch is off. The input, reference and CAL lines carry the same
       gates, driver and wire. The first-stage taps carry about 2 pF each, since
       their switches kicked them and calibration sampled that kick on both
       capacitors of a pair, conversion on one.
     - offset_coarse at every corner; a debug deck of the held gates (design notes,
       "Fine input switches on the first-stage holds" and "First-stage taps kicked
       at sampling"); the ramp, which calibrates the whole quantizer first
   * - R12
     - Uncalibrated thresholds 4 and 28 lay more than 12.5 mV inward at ff, 1.71 V,
       85 C, so the delay bench gave wrong codes and no figure.
     - critical
     - R11, and sampling drivers of twice the strength. The debug deck gives 4.9 mV
       or less at tt, ss and ff on the schematic.
     - delay at ff, 1.71 V, 85 C; the crossings
   * - R13
     - The first-stage trim span at ss had 1.5 % margin, and extraction narrows it.
     - critical
     - Input pair w=8 l=0.225 and 100 uA tails narrow the trim gain spread, then the
       trim array is sized for the drawn XA and XB wiring (0.52 um unit).
     - trim_coarse in signoff/vouta.toml and signoff/coarse_slice.toml, both on the
       drawn slice; doc/attempts/trim_coarse.rst
   * - R14
     - The fine switches kept their bodies on the driving side, so open junctions
       were forward biased by up to 0.8 V.
     - major
     - Every fine switch body is on a rail, the input pfet is w=10, and the range
       switches are specialised by tap level. A short deck showed no slowdown from the
       rail bodies, and the ramps took 2359 to 2500 s in CI. Each reference line is
       28 fF alone but 65 fF with the plates joined, over the 40 fF budget.
     - benches/ron_fine.sp; offset_fine and the ramp at every corner
   * - R15
     - No bench applied the 10 mV common-mode error that the specification allows.
     - major
     - The ramp bench takes a common-mode offset (cm_error), run at -10 and +10 mV.
       All four runs meet the ramp rows; at ss with the common mode 10 mV low, codes
       3, 7 and 28 fall to 2 samples and codes 4, 8 and 27 rise to 6, both at the
       limits.
     - ``make common_mode`` (ss and ff; design notes, "Sweeps outside CI")
   * - R16
     - An event taken from SEL or REFON never fires when the range stays at 4 or in
       calibration.
     - critical
     - REFON and PHI2 both start from DONE1, which rises in every conversion and
       every calibration cycle. The park acts on switch gates only.
     - convert at every corner (codes 16 to 19); offset_fine, where every fine
       counter stops inside its range
   * - R17
     - TOP led the first-stage switch edges by about 140 ps at ss, -40 C.
     - minor
     - TOP comes from its own copy of the sampling NAND. It still leads SMPI by 73 ps
       at ss, -40 C and 45 ps at ff, 85 C, which the datasheet states with the
       sample difference it causes (3.15 mV at most).
     - design notes, "Top-plate clock skew" and "Datasheet runs"; the datasheet
   * - R18
     - An unresolved first-stage comparator leaves both outputs low, so no range is
       selected, DONE1 and DONE2 do not rise, and the code can be four LSB low.
     - major
     - No change. The delay against overdrive at ss, -40 C stays inside the cycle
       down to 12.5 uV (5.45 ns at most, every code right) and extrapolates to the
       capture edge at 0.2 to 0.4 uV, so the error needs an input within a fraction
       of a microvolt of a threshold and is at most one range. The datasheet states
       the behaviour, and the model reproduces it.
     - the overdrive runs of benches/datasheet.toml (design notes, "Datasheet runs");
       tests/test_model.py (an unresolved comparator leaves the second stage at 000)
   * - R19
     - The three ramps started 22 minutes into CI.
     - minor
     - The ramp rows stand first in the locked limits, and the power average and the
       offset decks were shortened.
     - CI's own run time
   * - Case 1 of the second plan review
     - Switch bodies on the driving side forward-bias the junctions of open switches.
     - major
     - Every switch body of the quantizer is on a rail (first stage, range select
       and, with R14, the fine slices).
     - as R14
   * - Case 2 of the second plan review
     - The flow knew nothing of the quantizer's output window. With a generic input
       delay of a fifth of the period, timing assumed 10 ns of setup and 2.5 ns of
       hold, so a routed sequencer whose clock tree adds 0.4 ns would capture
       comparators that had already reset, and a slow path from F to the counters
       would pass as well.
     - major
     - flow/vouta_logic.sdc constrains C and F from the measured window: latest
       arrival 5.0 ns after CLK falls, earliest change 0.3 ns after CLK rises at the
       pin, with the tree's latency propagated. The first routed run failed both
       checks at the slow corner, as the case predicts. The sequencer was reworked
       twice and still misses by 0.197 ns (setup) and 0.151 ns (hold), so both rows
       stand in signoff/pending.
     - flow_setup_slack, flow_hold_slack; doc/attempts/flow_slack.rst
   * - Case 3 of the second plan review
     - A 10 mV common-mode error moves the end thresholds when one pair takes the
       whole tail.
     - major
     - Each input pair of a first-stage comparator has its own tail. The ramp with the
       common mode 10 mV high and low is a make target.
     - as R15

Review of the built specification
---------------------------------

The circuits were read again once every row but the logic's slack was met, and the
delay bench was run at ss, 1.71 V, -40 C with the first-stage hold nodes, the ladder
taps and the reference lines saved. The changed plan was then reviewed by hand. R22,
R24 and R30 are fixed. The other findings describe a quantizer that remembers its
previous sample. The project row memory now measures it (10.7 mV at ss, -40 C). An early
input track, REFON opening at DONE2 and reference lines shorted in pairs took it to
1.37 mV in a recorded attempt, which did not land because the second stage's
systematic (R23) left offset_fine above 4 mV at some mismatch samples; the findings stay
open until the row is met.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The first stage does not finish tracking at ss, -40 C, 1.71 V: comparator 4's
       sampled input after a far jump is 2.7 mV off at 80 MS/s and 9.1 mV at 100 MS/s.
     - critical
     - Open at ss. Measured by the memory row: 9.938 mV on the input pair at ss,
       -40 C, 80 MS/s (``.ci/run`` on a clean clone of 09d449a; 10.7 mV on ce6d010), and
       within 0.6 mV at tt and ff. Tracking from DONE1, about 3.5 ns longer, took it to 1.37 mV in the
       attempts, which did not land (offset_fine, see R23); the 0.5 mV asked needs wider
       switches and a redrawn slice.
     - memory (project row, signoff/pending); delay_100m; doc/attempts/memory.rst
   * - R21
     - The decoupled ladder taps keep the previous range (slowest mode near 13 ns),
       3.8 to 4.8 mV at comparators 1 to 3 after a far jump.
     - major
     - Closed for the reference pair: 0.177 to 0.506 mV at every corner and
       temperature in ``.ci/run`` on a clean clone of 09d449a, since the second stage's
       plates are its reference lines and track from DONE2 (R37, R40). It was 5.6 mV
       at ss, -40 C on ce6d010.
       REFON opening at DONE2 and the lines shorted in pairs instead of parking on range
       4 took it to 0.55 mV in attempt 10, which did not land (offset_fine, see R23).
     - memory (project row, signoff/pending)
   * - R22
     - The outputs returned to zero 0.3 ns after CLK rose, and the logic's clock tree
       adds 0.72 to 0.87 ns at the slow corner, so no placement met both setup and
       hold.
     - major
     - cells/output_hold.spice holds every output from its decision until the next
       sampling edge. Range select, DONE1 and DONE2 keep the return-to-zero nodes.
       flow/vouta_logic.sdc takes the measured window, and each decision drives only
       the select of a multiplexer in front of its own counter registers.
     - flow_setup_slack and flow_hold_slack; convert and ramp; the window that the
       delay bench prints (design notes, "Held outputs")
   * - R23
     - The second stage's residual depends on the range, so 3 of 32 runs of the
       16-sample sweep miss 4 mV.
     - major
     - Closed by R37 to R39: the plates are the lines, and the pattern by range is
       within 0.6 mV on average at every corner in the row's own bench (design notes,
       "Reference lines on the plates"); the sweep's figures are in signoff/pending,
       sweep_offset_16. It was +3 to +26 mV at range 0 and -2 to -13 mV at range 7
       with the lines parking on range 4.
     - signoff/pending (vouta:spec:offset_fine, sweep_offset_16); offset_fine; the
       plate probe
   * - R24
     - A clean-clone CI took 89.6 minutes and 575 CPU-minutes, and the ramps passed
       45 minutes with three more simulations beside CI.
     - major
     - The whole-quantizer decks no longer cap their time step at the print step, and
       the co-simulated decks take a 250 ps step limit. Every row, corner and
       mismatch sample stays. The convert, delay and ramp benches read the held pins
       in place of kit flops and the offset decks start with the clock high. A
       clean-clone run of 538035e took 43.1 minutes and 290.1 CPU-minutes, with the
       ladder fault aimed at convert_typical, which e7c2bae reverts (see the CI record
       in doc/attempts/ci_time.rst). The ramps still take 27 to 30 of their 45
       minutes (signoff/pending, ramp_time).
     - CI's own run time (design notes, "Run time against 45 minutes")
   * - R25
     - The tracking target leaves out the shared 500 ohm source, which adds about
       0.4 ns to the time constant.
     - major
     - The memory row measures the whole network, with the bench's 500 ohm source, the
       VINP wire and all ten slices. Open until that row is met.
     - memory (project row, signoff/pending)
   * - R26
     - Wider first-stage switches scale the kick on the shared VINP that only
       conversion sees.
     - critical
     - Open: no switch was widened; the early track was tried first because it costs
       no kick (design notes, "Memory of the previous sample").
     - memory; offset_coarse
   * - R27
     - A fast ladder alone breaks the power budget or brings back the first-stage tap
       kick.
     - major
     - Open. Attempt 10 kept the 2 pF and the ladder and made the lines draw charge
       from it only once a conversion, when they join their range; it did not land.
     - memory; offset_coarse; power
   * - R28
     - A memory figure taken as the difference of the two far-jump directions cancels
       memory of the same sign.
     - major
     - The delay deck gives each near level a conversion after a far jump of each sign
       and one after itself, and the memory row takes the largest deviation of a
       far-jump conversion from the steady one, for the input and reference pairs apart,
       at each first-stage comparator.
     - memory (benches/delay.py, scripts/memory.py, tests/test_memory.py)
   * - R29
     - The delay at ss, -40 C had 0.23 ns to spare on the extracted slice, and the
       planned fixes add 0.1 to 0.3 ns.
     - major
     - Open: the timing table in the design notes ("Memory of the previous sample") is
       up to date with the attempts. The delay at ss, -40 C is 4.80 ns on main's circuit
       (``.ci/run`` of ce6d010) and 4.88 ns in attempt 10, against the 4.5 ns aimed for; the end thresholds set
       it.
     - delay
   * - R30
     - With held outputs, an unresolved first-stage comparator or an unfired second
       stage would hand on the previous sample's bits, up to 4 LSB either way, and a
       calibration read would stop a counter one step late.
     - minor
     - The held outputs clear at every sampling edge, before any comparator decides.
       An output that has not been set by the capture edge therefore reads low, the
       code is at most one range low, and a calibration read of an unresolved
       comparator is a low read.
     - logic_bench (an unresolved comparator after a sample that set every output);
       the datasheet, "An unresolved comparator"
   * - R31
     - Wider switches and a faster ladder cost power that the stretch row does not
       have.
     - minor
     - Open. The calibration switches and half-step units took the power row from
       1.19764 to 1.20317 mW at tt (``.ci/run`` on clean clones of ce6d010 and
       6ed5bf8), past the 1.2 mW stretch, and the ladder at 200 uA for the plates'
       settling (R39) to 1.36636 mW (design notes, "Ladder at 200 uA"). No switch was
       widened.
     - power, power_stretch

Review after the memory attempts
--------------------------------

The memory circuits could not land because calibration had no margin, so the plan was
changed to put calibration with margin first, and the change was reviewed by reading
the circuits, the sequencer, the benches and the attempts' records (R32 to R36). The
offset_fine bench now runs the sequence that the quantizer runs, with its range lines
returning to zero every cycle, and that shows a pattern by range far larger than the
one R23 named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - A half-step offset present in both calibration and conversion is absorbed by
       the search, so the residual still lies between zero and one step.
     - critical
     - Each trim has a half-step unit that acts only while CAL is high, on the side a
       rising code moves: a bit-0 capacitor on XA in the first stage, half a unit's
       current steered to KP in the second. The residuals straddle zero: -2.875 to
       +3.625 mV in the first stage at ss and -1.375 to +1.125 mV at range 4 in the
       second stage at ss and ff (design notes, "Calibration against conversion").
     - offset_coarse and offset_fine (signed residuals); tests/test_offset_top.py;
       the logic bench; the sweep (``make offset_sweep``)
   * - R33
     - In calibration the fine bottom plates sat on the range-4 lines all cycle, so
       their float, switch charge and REFON join never ran there.
     - critical
     - Each bottom plate has a calibration switch from its own line, sized like its
       input switch and clocked on the same edge (SMPFC), and REFON keeps its
       conversion timing in calibration. The range-4 residual is centred (mean within
       one search code of zero), where it averaged +1.15 and +2.22 mV at ss and ff.
     - offset_fine at range 4; the plate probe in calibration (0.10 to 0.34 mV)
   * - R34
     - The bench that measured R23 held its lines static, and a probe of the plates
       alone would miss charge on the top plates.
     - major
     - The bench's lines return to zero with the coarse VALIDs. The plate probe takes
       GP - GN, referred to the input, at PHI2 against its settled value, in
       calibration and at ranges 0, 4 and 7. It finds the lines, not the plates' own
       charge: 14.9, 8.3 and 21.3 mV at range 0 at tt, ss and ff, from the first-stage
       tap capacitors' slow recovery and the floating plates' switch charge. Twelve
       probe attempts (doc/attempts/offset_fine.rst) halved it at best; the plates as
       lines (R37) close it, and the probe now reads the plates themselves.
     - offset_fine with moving lines; benches/plate_probe.sp (``make plate_probe``)
   * - R35
     - The trim benches searched only the carries of bits 4 and 5, and no bench gave
       the step at the stop code.
     - major
     - The trim benches search both sides of every carry (7/8, 15/16, 23/24, 31/32,
       39/40, 47/48 and 55/56), and the sweep's decks search once more one code below
       each calibrated trim and print that local step. Searches after a decision
       forced high and after one forced low differ by 0.5 mV at most, but a
       first-stage read still depends on the reads before it (up to 2 mV against the
       plain search); the end positions' carries at ss, -40 C reach 4 mV. Both stay
       open, and ss sample 16's reads at codes 15 and 16 were not traced; the sweep
       found the same signature at code 32 (ss sample 14).
     - trim_coarse and trim_fine; ``make crossings``; ``make offset_sweep``;
       ``make offset_history``
   * - R36
     - The delay had 4 ps of room below the cap the memory work needed.
     - major
     - The timing table in the design notes has a line for each change of this step
       before it was built; none moves an edge of conversion. The delay is 4.824 ns at
       ss, -40 C on the drawn slice, with 0.176 ns to 5.0 ns; the end comparators'
       slow decision still sets it and was not changed.
     - delay; the timing table

Review of the plates as lines
-----------------------------

The plate probe showed that no size in the reference network of R34 could settle the
lines, so the network was changed: the fine bottom plates are the reference lines
(design notes, "Reference lines on the plates"). The change was reviewed by reading the
slice, the range select, the control block, the benches that instantiate them and the
probe's and the bench's records of each attempt (doc/attempts/offset_fine.rst, "Plates
as lines"), and the findings below were each run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - A line that leaves a park to reach its range draws up to 0.4 V of charge from
       the ladder, and a plate that floats apart from its line brings its switch
       charge onto the line at REFON; neither settles by PHI2 at the end ranges.
     - critical
     - The plates are the lines: no REFON switch, no park, no range selected while the
       first stage resets. Each plate tracks the input with its line, floats from
       SMPF and joins its taps when its range's gate closes. Calibration switches go
       to the range-4 taps, and calibration selects range 4 once comparator 4 decides.
       The probe's worst top-plate error at PHI2 is 0.32, 0.17 and 0.26 mV at tt, ss and
       ff, where it was 14.9, 8.3 and 21.3 mV.
     - the plate probe (``make plate_probe``); offset_fine; the planted fault
       tests/faults/range_in_track.patch, which selects range 4 while the plates track
       and must fail convert_typical
   * - R38
     - With the plates on the lines, the range-4 gates close in every conversion, and
       a pfet alone on REFP against a gate of both types on REFN took unequal charge
       from the middle taps, where the ladder's 2 kohm recovers it slowly.
     - major
     - The REFP and REFN gates of ranges 3 and 4 are alike (nfet w=3, pfet w=7). The
       plate error at ranges 0, 4 and 7 less calibration's falls from up to 2.43 mV to
       0.46 mV at most over the corners, with the ladder and the power unchanged.
     - the plate probe
   * - R39
     - While the plates float, their switch charge depends on their level, so at the
       end ranges the top plates stand about 100 mV apart and overdrive the
       preamplifier for 0.8 ns; short trim cascodes let KP and KN follow, and the trim
       units' drains kept a memory of it at PHI2 (3.5 mV at the input at range 0 and
       2.5 mV at range 7, at tt, in every sample).
     - critical
     - Trim cascodes of w=8, l=1, and the ladder at 200 uA. With the cascodes alone
       the pattern by range fell to +0.19 / +0.33 mV at tt, +0.25 / +0.17 mV at ss and
       -0.52 / +0.48 mV at ff (range 0 / range 7 less range 4, mean of twelve
       comparators), and trim_fine's span at ss rose from 41.375 to 44.625 mV; the
       ladder took ff's to -0.48 / +0.10 mV. The preamplifier still sees the excursion; only its memory
       is held.
     - offset_fine; trim_fine
   * - R40
     - Each plate now carries its line's switch junctions, so plates that start to
       track at the rising CLK kick VINP harder inside the first stage's track: the
       delay row at ss, -40 C gave a wrong code after a far jump and the memory row's
       input pair rose from 11.197 to 17.224 mV.
     - critical
     - Every range gate opens once the second stage has decided (DONE2), and TOP, the
       fine input and the calibration switches close seven gate stages later, so the
       kick lands while every first-stage switch is open. The same run gave 4.818 ns,
       every code right, and memory 9.944 mV on the input pair and 0.673 mV on the
       reference pair, where the latter was 6.796 mV. Where DONE2 never rises the
       switches close with the first stage's, as before. The track from DONE2 adds 20
       to 35 % of time points to every deck with the second stage in it, and the
       ramp's time-out went from 45 to 60 minutes (doc/attempts/ci_time.rst, run 9).
     - delay; memory (project row); convert
   * - R41
     - PHI2 followed DONE1, so calibration settled 0.4 ns longer than conversion, and
       TOPB let the top plates catch the first-stage switches' charge on VINP.
     - major
     - PHI2 starts on RANGED and holds until PHI1 falls; TOPB has its own path.
     - offset_fine_top
   * - R42
     - Thresholds ignored the pins' series resistance, the power figure claimed the
       logic, and a memory shift was stale.
     - minor
     - Thresholds referred to the pins' division; the power figure's scope and the
       shift's tree stated.
     - power; offset and trim rows
