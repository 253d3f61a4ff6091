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
   * - A d_cosim delay of 10 ps, below the deck's largest time step, makes d_cosim cut
       steps that Icarus has already passed, and Icarus reports time reversals that
       void the run.
     - d_cosim delay of 200 ps with a largest step of 100 ps. The bridges keep their
       10 ps and 50 ps edges, and the sequencer's outputs change 200 ps after its clock
       edge, well inside the 12.5 ns cycle.
     - ramp, offset_coarse and offset_fine
