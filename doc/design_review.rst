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
     - Sampling, calibration and range switches are nfet_01v8_lvt and pfet_01v8_lvt
       with bodies on the driving side (the nfet in its own p-well in deep n-well).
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
       top, bridge delays of 10 ps.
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
     - Pedestals cancel pair by pair through R2 and R3.
     - trim_coarse and trim_fine (code 32); convert at every corner
