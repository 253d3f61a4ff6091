* Vouta control and bias

* gates
.subckt ctl_inv VDD VSS A Y wn=0.65 wp=1.3
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends ctl_inv

.subckt ctl_nand2 VDD VSS A B Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XNA Y A NX VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XNB NX B VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends ctl_nand2

.subckt ctl_nand2d VDD VSS A B Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNA Y A NX VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB NX B VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends ctl_nand2d

.subckt ctl_nand3 VDD VSS A B C Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA Y A NX VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNB NX B NY VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNC NY C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends ctl_nand3

.subckt ctl_nand4 VDD VSS A B C D Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD Y D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA Y A NX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB NX B NY VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC NY C NZ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND NZ D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ctl_nand4

.subckt ctl_nor2 VDD VSS A B Y
XPA Y A PX VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XPB PX B VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends ctl_nor2

.subckt control VDD VSS CLK CAL IBIAS VALIDC1 VALIDC2 VALIDC3 VALIDC4 VALIDC5 VALIDC6 VALIDC7
+ VALIDF1 VALIDF2 VALIDF3 RANGED SMP SMPB SMPI SMPIB SMPC SMPCB SMPF SMPFB SMPFC SMPFCB TOP TOPB PHI1 PHI2 DONE1 DONE2

* bias reference
* 10 uA into w=2 l=1 sets 5 uA per um of width for every l=1 mirror in the slices.
* The capacitor holds IBIAS still while ten clocked tails kick it through Cgd.
XDIODE IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBIAS IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* clock input
XI1 VDD VSS CLK CK1 ctl_inv wn=1 wp=2
XI2 VDD VSS CK1 CK2 ctl_inv wn=1 wp=2
XCALB VDD VSS CAL CALB ctl_inv

* top-plate clock
* TOP comes from the same NAND as the sampling clocks, with a driver of nearly the same input
* load. Its pull-down is narrow so that it falls with the heavier SMP and SMPI lines,
* because a top-plate switch at VB opens early in its edge anyway.
* Once the second stage has decided (DONE2), TOP closes again, so the fine top plates sit
* at VB while their bottom plates start to track early (below). The driver is a NAND in
* place of the inverter it replaced, with series nfets of twice its width, so the edge
* that samples keeps its stage count and its pull-down.
XNT VDD VSS CK2 VDD TOPBI ctl_nand2
XTOP VDD VSS TOPBI DONE2B TOP ctl_nand2d

* top-plate pfets, opened first
* TOPB has a path of its own from CLK, three gates where TOP has four, so the pfets are off
* before the nfets and every first-stage input switch. Otherwise the top plates follow VINP
* while the first-stage switches drop their level-dependent charge on it, which
* calibration never sees.
XTI VDD VSS CLK CKT ctl_inv wn=0.42 wp=0.84
XTN VDD VSS CKT DONE2B TOPBN ctl_nand2
XTOPB VDD VSS TOPBN TOPB ctl_inv wn=1 wp=3

* sampling clocks
* Input, reference and CAL phases have the same NAND, driver and load, so the three open
* together with equal slopes. Nothing else hangs on them but the PHI1 gate. The drivers
* are wide because a fast edge leaves less of the input switches' own kick on VINP in
* the holds, which moved the end thresholds inward at ff and 85 C.
XNS VDD VSS CK2 VDD SMPBI ctl_nand2
XNSI VDD VSS CK2 CALB SMPIBI ctl_nand2
XNSC VDD VSS CK2 CAL SMPCBI ctl_nand2
XDS VDD VSS SMPBI SMP ctl_inv wn=6 wp=12
XDSB VDD VSS SMP SMPB ctl_inv wn=6 wp=12
XDSI VDD VSS SMPIBI SMPI ctl_inv wn=6 wp=12
XDSIB VDD VSS SMPI SMPIB ctl_inv wn=6 wp=12
XDSC VDD VSS SMPCBI SMPC ctl_inv wn=6 wp=12
XDSCB VDD VSS SMPC SMPCB ctl_inv wn=6 wp=12

* first-stage strobe
* PHI1 rises only once every sampling switch is off (SMPB, SMPIB and SMPCB all high),
* because a tail kick into a gate whose switch still conducts splits between the input
* and the ladder unequally and moved the end thresholds by 23 mV. It falls on the long
* path, which holds the decisions about 0.3 ns past the rising CLK for the flops.
XS1 VDD VSS CK1 S1 ctl_inv
XS2 VDD VSS S1 S2 ctl_inv
XS3 VDD VSS S2 S3 ctl_inv
XS4 VDD VSS S3 S4 ctl_inv
XL1 VDD VSS S4 L1 ctl_inv wn=0.42 wp=0.42
XL2 VDD VSS L1 L2 ctl_inv wn=0.42 wp=0.42
XL3 VDD VSS L2 L3 ctl_inv wn=0.42 wp=0.42
XL4 VDD VSS L3 L4 ctl_inv wn=0.42 wp=0.42
XL5 VDD VSS L4 L5 ctl_inv wn=0.42 wp=0.42
XL6 VDD VSS L5 L6 ctl_inv wn=0.42 wp=0.42
XL7 VDD VSS L6 L7 ctl_inv wn=0.42 wp=0.42
XOFF VDD VSS SMPB SMPIB SMPCB OFFN ctl_nand3
XP1 VDD VSS OFFN L7 PHI1X ctl_nand2
XP2 VDD VSS PHI1X PHI1Y ctl_inv wn=1 wp=2
XP3 VDD VSS PHI1Y PHI1 ctl_inv wn=4 wp=8

* fine input and calibration clocks
* The fine input switches open only once every first-stage switch is off (OFFN low), so
* their charge never reaches a first-stage hold capacitor. The fine sample is already
* fixed by TOP. In CAL the calibration switches take their place on the same edge.
* They close again once the second stage has decided, on DONE2 delayed by seven more
* stages than the range gates' release, so the plates leave their taps before they
* meet the input. Their kick on VINP then lands while every first-stage switch is still
* open; the memory row's input pair at ss, -40 C fell from 17.2 to 9.9 mV with it (design
* notes, "Reference lines on the plates"). Where DONE2 never rises they close with the
* first-stage switches, as before.
XE1 VDD VSS DONE2 DONE2B ctl_inv wn=1 wp=2
XE2 VDD VSS DONE2B E2 ctl_inv wn=0.42 wp=0.42
XE3 VDD VSS E2 E3 ctl_inv wn=0.42 wp=0.42
XE4 VDD VSS E3 E4 ctl_inv wn=0.42 wp=0.42
XE5 VDD VSS E4 E5 ctl_inv wn=0.42 wp=0.42
XE6 VDD VSS E5 EARLY ctl_inv wn=0.42 wp=0.42
XOE VDD VSS OFFN EARLY OFFEB ctl_nor2
XOEI VDD VSS OFFEB OFFNE ctl_inv
XNF VDD VSS OFFNE CALB SMPFBI ctl_nand2
XDF VDD VSS SMPFBI SMPF ctl_inv wn=2 wp=4
XDFB VDD VSS SMPF SMPFB ctl_inv wn=3 wp=6
XNFC VDD VSS OFFNE CAL SMPFCBI ctl_nand2
XDFC VDD VSS SMPFCBI SMPFC ctl_inv wn=2 wp=4
XDFCB VDD VSS SMPFC SMPFCB ctl_inv wn=3 wp=6

* coarse done
XD1 VDD VSS VALIDC1 VALIDC2 VALIDC3 VALIDC4 DN1 ctl_nand4
XD2 VDD VSS VALIDC5 VALIDC6 VALIDC7 DN2 ctl_nand3
XD3 VDD VSS DN1 DN2 DONE1 ctl_nor2

* second-stage strobe delay
* The falling edge of STARVE is starved by an NBIAS mirror (20 uA), so the delay follows
* the bias current that also sets the preamplifier's bandwidth. Reset is not starved.
* It starts on RANGED, once a range gate has closed, so the fine plates move from their
* sampled input and switch charge onto the taps of their range for the same time in
* calibration and in conversion, about 0.95 ns at ff from the gate to PHI2.
* The range gates open again on DONE2, so RANGED falls while the conversion goes on.
* STARVE is therefore precharged only while PHI1 is low, in the first stage's reset, and
* PHI2 holds the decision until then. Otherwise PHI2 fires again each time DONE2 clears.
XSP STARVE RANGED SP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSQ SP PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN STARVE RANGED SX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSM SX IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS STARVE VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  $ about 17 fF with 4 fF of gates; RANGED comes two gates after the range gate
XQ1 VDD VSS STARVE Q1 ctl_inv
XQ2 VDD VSS Q1 Q2 ctl_inv wn=1 wp=2
XQ3 VDD VSS Q2 PHI2 ctl_inv wn=2 wp=4

* fine done
XF1 VDD VSS VALIDF1 VALIDF2 VALIDF3 FN ctl_nand3
XF2 VDD VSS FN DONE2 ctl_inv wn=1 wp=2

* clock wiring, 250 um of met2 along the first-stage slices each
CWSMP SMP VSS 25f
CWSMPB SMPB VSS 25f
CWSMPI SMPI VSS 25f
CWSMPIB SMPIB VSS 25f
CWSMPC SMPC VSS 25f
CWSMPCB SMPCB VSS 25f
CWPHI1 PHI1 VSS 25f
* fine-only wiring, 80 um each
CWSMPF SMPF VSS 8f
CWSMPFB SMPFB VSS 8f
CWSMPFC SMPFC VSS 8f
CWSMPFCB SMPFCB VSS 8f
CWTOP TOP VSS 8f
CWTOPB TOPB VSS 8f
CWPHI2 PHI2 VSS 8f

.ends control
