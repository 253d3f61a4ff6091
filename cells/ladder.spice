* Vouta reference ladder

.subckt ladder VREFP VREFN VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31

* segments
* w=11.46 l=3.1 gives 30 ohm of head plus 95 ohm of body, 125 ohm a segment and 200 uA
* over the 0.8 V span. At 250 ohm (100 uA) the fine plates' charge, which they give the
* taps of their range when its gate closes, left the thresholds at range 0 0.58 mV
* below range 4's on average at ff; at 125 ohm 0.48 mV (design notes, "Reference lines
* on the plates"). The wide body keeps the tap mismatch near 0.1 %.
XR1 T1 VREFN VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR2 T2 T1 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR3 T3 T2 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR4 T4 T3 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR5 T5 T4 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR6 T6 T5 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR7 T7 T6 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR8 T8 T7 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR9 T9 T8 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR10 T10 T9 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR11 T11 T10 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR12 T12 T11 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR13 T13 T12 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR14 T14 T13 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR15 T15 T14 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR16 T16 T15 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR17 T17 T16 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR18 T18 T17 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR19 T19 T18 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR20 T20 T19 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR21 T21 T20 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR22 T22 T21 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR23 T23 T22 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR24 T24 T23 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR25 T25 T24 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR26 T26 T25 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR27 T27 T26 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR28 T28 T27 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR29 T29 T28 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR30 T30 T29 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR31 T31 T30 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1
XR32 VREFP T31 VSS sky130_fd_pr__res_high_po w=11.46 l=3.1

* tap decoupling
* T16 is VCM and the fine top-plate bias VB. The first-stage taps T4 to T28 feed only
* the first-stage reference and calibration switches, whose turn-off charge kicks them
* at every sampling edge. In a conversion that kick lands on the reference capacitor
* alone and in calibration on both capacitors of a pair, so it is a difference that the
* trim cannot take out, largest at positions 2, 3, 5 and 6 and at ss (design notes,
* "First-stage taps kicked at sampling"). The fine taps T(4r+1) to T(4r+3) stay bare,
* since a capacitor there would hold the charge that the fine capacitors dump.
XCD T16 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCD4 T4 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF; in trial runs half of it left half of the kick
XCD8 T8 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCD12 T12 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCD20 T20 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCD24 T24 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCD28 T28 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* tap wiring, 40 um of met2 to the comparators each
CW1 T1 VSS 4f
CW2 T2 VSS 4f
CW3 T3 VSS 4f
CW4 T4 VSS 4f
CW5 T5 VSS 4f
CW6 T6 VSS 4f
CW7 T7 VSS 4f
CW8 T8 VSS 4f
CW9 T9 VSS 4f
CW10 T10 VSS 4f
CW11 T11 VSS 4f
CW12 T12 VSS 4f
CW13 T13 VSS 4f
CW14 T14 VSS 4f
CW15 T15 VSS 4f
CW16 T16 VSS 4f
CW17 T17 VSS 4f
CW18 T18 VSS 4f
CW19 T19 VSS 4f
CW20 T20 VSS 4f
CW21 T21 VSS 4f
CW22 T22 VSS 4f
CW23 T23 VSS 4f
CW24 T24 VSS 4f
CW25 T25 VSS 4f
CW26 T26 VSS 4f
CW27 T27 VSS 4f
CW28 T28 VSS 4f
CW29 T29 VSS 4f
CW30 T30 VSS 4f
CW31 T31 VSS 4f

.ends ladder
