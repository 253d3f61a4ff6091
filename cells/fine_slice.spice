* fine comparator slice
.subckt fine_slice VDD VSS VINP VINN REFP REFN VB TOP TOPB SMPI SMPIB REFON REFONB PHI2 NBIAS
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUTP OUTN VALID

* sampling capacitors, top plates are the preamplifier gates
XCP GP BP sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF: kT/C 0.3 mV, reference node 40 fF with 16 fF at the top plate
XCN GN BN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* top plates to VB, opened first
XMTNP GP TOP VB VB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ VB at 0.9 V needs no wide switch, small charge is common mode
XMTPP GP TOPB VB VB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTNN GN TOP VB VB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTPN GN TOPB VB VB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plates track the input
* Bodies sit on the driving side, so the threshold has no body effect at 0.95 V.
XMSNP BP SMPI VINP VINP sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Ron 1.8 kohm at 0.95 V, ss -40 C 1.71 V
XMSPP BP SMPIB VINP VINP sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ carries the TG above 1 V, Ron 1.2 kohm at 1.3 V
XMSNN BN SMPI VINN VINN sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSPN BN SMPIB VINN VINN sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bottom plates to the references
XMRNP BP REFON REFP REFP sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the input TG, so both paths settle alike
XMRPP BP REFONB REFP REFP sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRNN BN REFON REFN REFN sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPN BN REFONB REFN REFN sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* plate wiring
CWBP BP VSS 5f  $ bottom plate m3 to substrate and 30 um to four switches
CWBN BN VSS 5f  $ bottom plate m3 to substrate and 30 um to four switches
CWGP GP VSS 1.5f  $ top plate to gate, 15 um
CWGN GN VSS 1.5f  $ top plate to gate, 15 um

* preamplifier
XMPT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98  $ 36 uA from the 5 uA/um mirror, Vds 0.18 V at ss
XMPIP AP GP TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ body on the source in its own p-well keeps the tail at 0.18 V at ss
XMPIN AN GN TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPLP AP AP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ diode load sets the common mode near 0.8 V at ss
XMPLN AN AN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMPXP AP AN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.45 l=0.35 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  $ cross pair at a quarter of the diode lifts gain to 3.3, no hysteresis
XMPXN AN AP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.45 l=0.35 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
CWAP AP VSS 2f  $ 20 um to the latch and the trim cascode
CWAN AN VSS 2f  $ 20 um to the latch and the trim cascode

* trim units, weight 2^i on bit i
* Each unit is two w=1 l=12.5 devices in series. Units this long keep their ratio to the NBIAS diode within 1 %
* over corners, where narrow l=1 units drift 25 % against the preamplifier gm.
XMU0_0 SINK0 NBIAS US0_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series give 0.23 uA, a 1.3 to 1.8 mV step
XMW0_0 US0_0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_0 SINK1 NBIAS US1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW1_0 US1_0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_1 SINK1 NBIAS US1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW1_1 US1_1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_0 SINK2 NBIAS US2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2_0 US2_0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_1 SINK2 NBIAS US2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2_1 US2_1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_2 SINK2 NBIAS US2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2_2 US2_2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_3 SINK2 NBIAS US2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2_3 US2_3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_0 SINK3 NBIAS US3_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3_0 US3_0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_1 SINK3 NBIAS US3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3_1 US3_1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_2 SINK3 NBIAS US3_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3_2 US3_2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_3 SINK3 NBIAS US3_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3_3 US3_3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_4 SINK3 NBIAS US3_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3_4 US3_4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_5 SINK3 NBIAS US3_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3_5 US3_5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_6 SINK3 NBIAS US3_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3_6 US3_6 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_7 SINK3 NBIAS US3_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW3_7 US3_7 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_0 SINK4 NBIAS US4_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_0 US4_0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_1 SINK4 NBIAS US4_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_1 US4_1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_2 SINK4 NBIAS US4_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_2 US4_2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_3 SINK4 NBIAS US4_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_3 US4_3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_4 SINK4 NBIAS US4_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_4 US4_4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_5 SINK4 NBIAS US4_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_5 US4_5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_6 SINK4 NBIAS US4_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_6 US4_6 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_7 SINK4 NBIAS US4_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_7 US4_7 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_8 SINK4 NBIAS US4_8 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_8 US4_8 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_9 SINK4 NBIAS US4_9 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_9 US4_9 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_10 SINK4 NBIAS US4_10 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_10 US4_10 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_11 SINK4 NBIAS US4_11 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_11 US4_11 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_12 SINK4 NBIAS US4_12 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_12 US4_12 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_13 SINK4 NBIAS US4_13 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_13 US4_13 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_14 SINK4 NBIAS US4_14 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_14 US4_14 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_15 SINK4 NBIAS US4_15 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW4_15 US4_15 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_0 SINK5 NBIAS US5_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_0 US5_0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_1 SINK5 NBIAS US5_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_1 US5_1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_2 SINK5 NBIAS US5_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_2 US5_2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_3 SINK5 NBIAS US5_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_3 US5_3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_4 SINK5 NBIAS US5_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_4 US5_4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_5 SINK5 NBIAS US5_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_5 US5_5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_6 SINK5 NBIAS US5_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_6 US5_6 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_7 SINK5 NBIAS US5_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_7 US5_7 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_8 SINK5 NBIAS US5_8 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_8 US5_8 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_9 SINK5 NBIAS US5_9 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_9 US5_9 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_10 SINK5 NBIAS US5_10 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_10 US5_10 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_11 SINK5 NBIAS US5_11 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_11 US5_11 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_12 SINK5 NBIAS US5_12 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_12 US5_12 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_13 SINK5 NBIAS US5_13 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_13 US5_13 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_14 SINK5 NBIAS US5_14 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_14 US5_14 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_15 SINK5 NBIAS US5_15 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_15 US5_15 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_16 SINK5 NBIAS US5_16 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_16 US5_16 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_17 SINK5 NBIAS US5_17 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_17 US5_17 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_18 SINK5 NBIAS US5_18 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_18 US5_18 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_19 SINK5 NBIAS US5_19 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_19 US5_19 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_20 SINK5 NBIAS US5_20 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_20 US5_20 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_21 SINK5 NBIAS US5_21 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_21 US5_21 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_22 SINK5 NBIAS US5_22 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_22 US5_22 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_23 SINK5 NBIAS US5_23 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_23 US5_23 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_24 SINK5 NBIAS US5_24 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_24 US5_24 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_25 SINK5 NBIAS US5_25 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_25 US5_25 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_26 SINK5 NBIAS US5_26 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_26 US5_26 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_27 SINK5 NBIAS US5_27 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_27 US5_27 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_28 SINK5 NBIAS US5_28 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_28 US5_28 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_29 SINK5 NBIAS US5_29 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_29 US5_29 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_30 SINK5 NBIAS US5_30 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_30 US5_30 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5_31 SINK5 NBIAS US5_31 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW5_31 US5_31 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim cascodes
* The cascodes hide the 30 fF of unit drains and switches from the preamplifier outputs, where a switch in triode would not.
XMCP AP VB KP KP sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate on VB leaves 0.17 V across the units at ss
XMCN AN VB KN KN sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim steering, bit high pulls AP down and raises the threshold
XMKP0 KP TRIM0 SINK0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum for the small bits
XMKN0 KN TRIMB0 SINK0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP1 KP TRIM1 SINK1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN1 KN TRIMB1 SINK1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 KP TRIM2 SINK2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2 KN TRIMB2 SINK2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP3 KP TRIM3 SINK3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN3 KN TRIMB3 SINK3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP4 KP TRIM4 SINK4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wider for 6 and 11 uA, 10 mV drop
XMKN4 KN TRIMB4 SINK4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP5 KP TRIM5 SINK5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN5 KN TRIMB5 SINK5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit inverters
XMIN0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
XMIP0 TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP3 TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN4 TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP4 TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN5 TRIMB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP5 TRIMB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWNB NBIAS VSS 10f  $ 100 um along the trim array

* StrongARM latch
XMLT LT PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide tail and lvt pairs for 0.55 ns at ss cold
XMLIP DP AP LT VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1.5 um sets the decision time, 2 fF on the preamplifier
XMLIN DN AN LT VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLNP XP XN DP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt regenerative pair starts earlier at ss cold
XMLNN XN XP DN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPP XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPN XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLRXP XP PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ resets X within 0.2 ns
XMLRXN XN PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLRDP DP PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clears the input drains, so no memory of the last decision
XMLRDN DN PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
CWPH PHI2 VSS 2f  $ 20 um clock wire

* outputs, low in reset
XMONP OUTP XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ drives 10 fF of flop gates in 50 ps
XMOPP OUTP XP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMONN OUTN XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMOPN OUTN XN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* VALID is NAND of the latch nodes, equal to OUTP or OUTN
XMVN1 VALID XP VMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked pair, twice the inverter width
XMVN2 VMID XN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP1 VALID XP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP2 VALID XN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fine_slice
