* Vouta range-select matrix

* gates
.subckt rs_inv VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rs_inv

.subckt rs_nand2 VDD VSS A B Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA Y A NX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB NX B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rs_nand2

.subckt rs_nand3 VDD VSS A B C Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA Y A NX VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNB NX B NY VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNC NY C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends rs_nand3

.subckt rs_nand4 VDD VSS A B C D Y
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD Y D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA Y A NX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB NX B NY VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC NY C NZ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND NZ D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rs_nand4

.subckt rs_nor4 VDD VSS A B C D Y
XPA Y A PX VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB PX B PY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC PY C PZ VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD PZ D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND Y D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends rs_nor4

.subckt rs_aoi21 VDD VSS A B C Y
XPA PX A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB PX B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC Y C PX VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA Y A NX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB NX B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends rs_aoi21

.subckt rs_nor2 VDD VSS A B Y
XPA Y A PX VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB PX B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends rs_nor2

* reference switches
* Bodies go to the rails, not to the tap. A body on the tap forward-biases the drain
* junctions of the off switches of ranges five or more away (0.5 to 0.7 V), and their
* current pulled the ladder taps 10 to 13 mV.
* Each tap passes one fixed level, so a tap below 0.8 V gets an nfet alone, one above
* 1.0 V a pfet alone, and only ranges 3 and 4 a gate of both. The reference lines then
* carry no device that never conducts at its own level. The REFP and REFN switches of
* ranges 0 to 2 and 5 to 7 are sized to the same Ron within 10 % (1.6 to 2.8 kohm at ss,
* -40 C, 1.71 V), so a common kick from the fine slices settles alike on both lines and
* leaves no difference; ranges 3 and 4 have gates alike on both lines (below), whose Ron
* was not measured apart.
.subckt rs_nswitch VDD VSS TAP REF SEL SELB wn=1
XN TAP SEL REF VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rs_nswitch

.subckt rs_pswitch VDD VSS TAP REF SEL SELB wp=3
XP TAP SELB REF VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rs_pswitch

.subckt rs_switch VDD VSS TAP REF SEL SELB wn=3 wp=5
XN TAP SEL REF VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP TAP SELB REF VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rs_switch

.subckt range_select VDD VSS CAL DONE2 C1 C2 C3 C4 C5 C6 C7 CB1 CB2 CB3 CB4 CB5 CB6 CB7 T1 T2 T3 T5 T6 T7 T9 T10 T11 T13 T14 T15 T17 T18 T19 T21 T22 T23 T25 T26 T27 T29 T30 T31 REFP1 REFP2 REFP3 REFN1 REFN2 REFN3 RANGED

* calibration forces range 4
XCALB VDD VSS CAL CALB rs_inv

* range decode, range r is C(r) and CB(r+1)
* No range is selected while the first stage resets, because the reference lines are the
* fine bottom plates and track the input then. A selected range would tie the input to the
* ladder through the plates. Every gate also opens once the second stage has decided
* (DONE2), before the plates start to track again.
XD2B VDD VSS DONE2 D2B rs_inv
XG0 VDD VSS CB1 CALB D2B SELB0 rs_nand3
XG1 VDD VSS C1 CB2 CALB D2B SELB1 rs_nand4
XG2 VDD VSS C2 CB3 CALB D2B SELB2 rs_nand4
XG3 VDD VSS C3 CB4 CALB D2B SELB3 rs_nand4
XG5 VDD VSS C5 CB6 CALB D2B SELB5 rs_nand4
XG6 VDD VSS C6 CB7 CALB D2B SELB6 rs_nand4
XG7 VDD VSS C7 CALB D2B SELB7 rs_nand3
XG4A VDD VSS C4 CB5 D2B HIT4B rs_nand3
XG4 VDD VSS HIT4B CALFB SEL4 rs_nand2

* calibration selects range 4 once comparator 4 has decided
* In calibration every first-stage comparator decides in each cycle, so range 4's gate then
* closes at the time of a conversion's and opens with it, and the fine plates float and
* join their taps in the same sequence as in a conversion.
XDC VDD VSS C4 CB4 WAIT4 rs_nor2
XDCB VDD VSS WAIT4 DEC4 rs_inv
XCF VDD VSS CAL DEC4 D2B CALFB rs_nand3
XI4 VDD VSS SEL4 SELB4 rs_inv
XI0 VDD VSS SELB0 SEL0 rs_inv
XI1 VDD VSS SELB1 SEL1 rs_inv
XI2 VDD VSS SELB2 SEL2 rs_inv
XI3 VDD VSS SELB3 SEL3 rs_inv
XI5 VDD VSS SELB5 SEL5 rs_inv
XI6 VDD VSS SELB6 SEL6 rs_inv
XI7 VDD VSS SELB7 SEL7 rs_inv

* a range selected, which starts the second stage's strobe delay
* PHI2 is timed from the gate that joins the plates to their taps, so the plates and the
* preamplifier settle for the same time before the latch fires in calibration and in
* conversion. DONE1 waits for the slowest first-stage comparator, which sits near balance
* in calibration, so a strobe timed from DONE1 lets calibration settle longer.
* RANGED also waits for comparator 4 to decide, which every range 3 or 4 needs anyway and
* which comes early at the other ranges. A range selected while the first stage resets
* then cannot strobe the second stage, whose DONE2 would release the gate and close it
* again in a loop.
XANY03 VDD VSS SEL0 SEL1 SEL2 SEL3 NONE03 rs_nor4
XANY47 VDD VSS SEL4 SEL5 SEL6 SEL7 NONE47 rs_nor4
XANY VDD VSS NONE03 NONE47 WAIT4 RANGED rs_aoi21

* select wiring, 30 um of met1 across the six switches of a range each
CWS0 SEL0 VSS 3f
CWSB0 SELB0 VSS 3f
CWS1 SEL1 VSS 3f
CWSB1 SELB1 VSS 3f
CWS2 SEL2 VSS 3f
CWSB2 SELB2 VSS 3f
CWS3 SEL3 VSS 3f
CWSB3 SELB3 VSS 3f
CWS4 SEL4 VSS 3f
CWSB4 SELB4 VSS 3f
CWS5 SEL5 VSS 3f
CWSB5 SELB5 VSS 3f
CWS6 SEL6 VSS 3f
CWSB6 SELB6 VSS 3f
CWS7 SEL7 VSS 3f
CWSB7 SELB7 VSS 3f

* switches, REFPj to T(4r+j) and REFNj to T(32-4r-j)
* Ranges 3 and 4 give both lines the same gate of both types, so that the charge their
* channels take from the middle taps at turn-on is alike on the REFP and REFN sides and
* leaves no difference on the plates; a pfet alone on one side and a gate of both on the
* other left 1.2 to 2.3 mV at PHI2 at ff (design notes, "Reference lines on the plates").
XSP01 VDD VSS T1 REFP1 SEL0 SELB0 rs_nswitch wn=0.65
XSN01 VDD VSS T31 REFN1 SEL0 SELB0 rs_pswitch wp=3
XSP02 VDD VSS T2 REFP2 SEL0 SELB0 rs_nswitch wn=0.65
XSN02 VDD VSS T30 REFN2 SEL0 SELB0 rs_pswitch wp=3
XSP03 VDD VSS T3 REFP3 SEL0 SELB0 rs_nswitch wn=0.65
XSN03 VDD VSS T29 REFN3 SEL0 SELB0 rs_pswitch wp=3
XSP11 VDD VSS T5 REFP1 SEL1 SELB1 rs_nswitch wn=0.95
XSN11 VDD VSS T27 REFN1 SEL1 SELB1 rs_pswitch wp=4
XSP12 VDD VSS T6 REFP2 SEL1 SELB1 rs_nswitch wn=0.95
XSN12 VDD VSS T26 REFN2 SEL1 SELB1 rs_pswitch wp=4
XSP13 VDD VSS T7 REFP3 SEL1 SELB1 rs_nswitch wn=0.95
XSN13 VDD VSS T25 REFN3 SEL1 SELB1 rs_pswitch wp=4
XSP21 VDD VSS T9 REFP1 SEL2 SELB2 rs_nswitch wn=1.7
XSN21 VDD VSS T23 REFN1 SEL2 SELB2 rs_pswitch wp=6
XSP22 VDD VSS T10 REFP2 SEL2 SELB2 rs_nswitch wn=1.7
XSN22 VDD VSS T22 REFN2 SEL2 SELB2 rs_pswitch wp=6
XSP23 VDD VSS T11 REFP3 SEL2 SELB2 rs_nswitch wn=1.7
XSN23 VDD VSS T21 REFN3 SEL2 SELB2 rs_pswitch wp=6
XSP31 VDD VSS T13 REFP1 SEL3 SELB3 rs_switch wn=3 wp=7
XSN31 VDD VSS T19 REFN1 SEL3 SELB3 rs_switch wn=3 wp=7
XSP32 VDD VSS T14 REFP2 SEL3 SELB3 rs_switch wn=3 wp=7
XSN32 VDD VSS T18 REFN2 SEL3 SELB3 rs_switch wn=3 wp=7
XSP33 VDD VSS T15 REFP3 SEL3 SELB3 rs_switch wn=3 wp=7
XSN33 VDD VSS T17 REFN3 SEL3 SELB3 rs_switch wn=3 wp=7
XSP41 VDD VSS T17 REFP1 SEL4 SELB4 rs_switch wn=3 wp=7
XSN41 VDD VSS T15 REFN1 SEL4 SELB4 rs_switch wn=3 wp=7
XSP42 VDD VSS T18 REFP2 SEL4 SELB4 rs_switch wn=3 wp=7
XSN42 VDD VSS T14 REFN2 SEL4 SELB4 rs_switch wn=3 wp=7
XSP43 VDD VSS T19 REFP3 SEL4 SELB4 rs_switch wn=3 wp=7
XSN43 VDD VSS T13 REFN3 SEL4 SELB4 rs_switch wn=3 wp=7
XSP51 VDD VSS T21 REFP1 SEL5 SELB5 rs_pswitch wp=6
XSN51 VDD VSS T11 REFN1 SEL5 SELB5 rs_nswitch wn=1.7
XSP52 VDD VSS T22 REFP2 SEL5 SELB5 rs_pswitch wp=6
XSN52 VDD VSS T10 REFN2 SEL5 SELB5 rs_nswitch wn=1.7
XSP53 VDD VSS T23 REFP3 SEL5 SELB5 rs_pswitch wp=6
XSN53 VDD VSS T9 REFN3 SEL5 SELB5 rs_nswitch wn=1.7
XSP61 VDD VSS T25 REFP1 SEL6 SELB6 rs_pswitch wp=4
XSN61 VDD VSS T7 REFN1 SEL6 SELB6 rs_nswitch wn=0.95
XSP62 VDD VSS T26 REFP2 SEL6 SELB6 rs_pswitch wp=4
XSN62 VDD VSS T6 REFN2 SEL6 SELB6 rs_nswitch wn=0.95
XSP63 VDD VSS T27 REFP3 SEL6 SELB6 rs_pswitch wp=4
XSN63 VDD VSS T5 REFN3 SEL6 SELB6 rs_nswitch wn=0.95
XSP71 VDD VSS T29 REFP1 SEL7 SELB7 rs_pswitch wp=3
XSN71 VDD VSS T3 REFN1 SEL7 SELB7 rs_nswitch wn=0.65
XSP72 VDD VSS T30 REFP2 SEL7 SELB7 rs_pswitch wp=3
XSN72 VDD VSS T2 REFN2 SEL7 SELB7 rs_nswitch wn=0.65
XSP73 VDD VSS T31 REFP3 SEL7 SELB7 rs_pswitch wp=3
XSN73 VDD VSS T1 REFN3 SEL7 SELB7 rs_nswitch wn=0.65

* reference wiring, 60 um of met2 to the fine slice each
CWP1 REFP1 VSS 6f
CWN1 REFN1 VSS 6f
CWP2 REFP2 VSS 6f
CWN2 REFN2 VSS 6f
CWP3 REFP3 VSS 6f
CWN3 REFN3 VSS 6f

.ends range_select
