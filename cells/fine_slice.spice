* fine comparator slice
.subckt fine_slice VDD VSS VINP VINN REFP REFN VB TOP TOPB SMPI SMPIB SMPC SMPCB CALP CALN PHI2 CAL NBIAS
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUTP OUTN VALID

* sampling capacitors, top plates are the preamplifier gates
* The bottom plates are the reference lines themselves. They track the input while no range
* is selected, float from the sampling edge with their switch charge, and take the range's
* taps when its gate closes, so a line moves only from its sampled input to its own tap
* and never swings from a park (design notes, "Reference lines on the plates").
XCP GP REFP sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF: kT/C 0.3 mV
XCN GN REFN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* top plates to VB, opened first
XMTNP GP TOP VB VB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ VB at 0.9 V needs no wide switch, small charge is common mode
XMTPP GP TOPB VB VB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTNN GN TOP VB VB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTPN GN TOPB VB VB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plates track the input
* Bodies sit on the rails, so no junction of an open switch is forward biased when the
* input and the references lie apart. The pfet carries the middle of the range. By
* estimate, the plate and its line (about 0.13 pF) settle with a time constant near 0.25 ns
* through 1.85 kohm, well inside the track.
XMSNP REFP SMPI VINP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.61 kohm at 0.5 V, ss -40 C 1.71 V
XMSPP REFP SMPIB VINP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ with the nfet 1.85 kohm at 0.95 V and 0.64 kohm at 1.3 V; w=5 left 0.9 mV at the end ranges in the plate probe at ff
XMSNN REFN SMPI VINN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSPN REFN SMPIB VINN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* calibration switches, each plate from its range-4 tap
* Sized and clocked like the input switches, so a calibration read takes the same switch
* charge and float as a conversion before range 4's gate closes on the plate.
XMCNP REFP SMPC CALP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPP REFP SMPCB CALP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCNN REFN SMPC CALN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPN REFN SMPCB CALN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* plate wiring
CWBP REFP VSS 6f  $ bottom plate m3 to substrate and 40 um to four switches
CWBN REFN VSS 6f  $ bottom plate m3 to substrate and 40 um to four switches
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
* A unit is two w=1 l=12.5 devices in series. Units this long keep their ratio to the NBIAS
* diode within 1 % over corners, where narrow l=1 units drift 25 % against the preamplifier gm.
* Bit i is 2^i units in parallel, written as one series pair with m and mult. The draw
* then has the spread of 2^i units, and the tied middle nodes sit at one level anyway.
XMU0 SINK0 NBIAS US0 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ 0.23 uA a unit, a 1.3 to 1.8 mV step
XMW0 US0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMU1 SINK1 NBIAS US1 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMW1 US1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMU2 SINK2 NBIAS US2 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMW2 US2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMU3 SINK3 NBIAS US3 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMW3 US3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMU4 SINK4 NBIAS US4 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMW4 US4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XMU5 SINK5 NBIAS US5 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
XMW5 US5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32

* half-step unit, steered by CAL
* Four devices in series give about half a unit's current. It goes to KP, the side that a rising
* code feeds, while CAL is high and to KN otherwise, so calibration reads every code half a
* step higher and the stop code's threshold lies within half a step either way of the input.
XMUH SINKH NBIAS UH1 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVH UH1 NBIAS UH2 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWH UH2 NBIAS UH3 VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXH UH3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKPH KP CAL SINKH VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKNH KN CALB SINKH VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINH CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIPH CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim cascodes
* The cascodes hide the 30 fF of unit drains and switches from the preamplifier outputs, where a switch in triode would not.
* They are long so that KP and KN stay still while the floating plates overdrive the preamplifier
* (up to 0.4 V at its outputs at the end ranges): w=2 l=0.15 let the units' drains follow and
* left a memory of 4 to 6 mV on KP - KN at PHI2, 3 mV at the input (design notes, "Reference
* lines on the plates").
XMCP AP VB KP KP sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gate on VB
XMCN AN VB KN KN sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
