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

* reference switch
* Bodies sit on the tap, the source side, so neither device loses threshold to body
* effect at mid rail at ss and -40 C. The nfet is in its own p-well in deep n-well.
.subckt rs_switch TAP REF SEL SELB
XN TAP SEL REF TAP sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP TAP SELB REF TAP sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rs_switch

.subckt range_select VDD VSS CAL C1 C2 C3 C4 C5 C6 C7 CB1 CB2 CB3 CB4 CB5 CB6 CB7 T1 T2 T3 T5 T6 T7 T9 T10 T11 T13 T14 T15 T17 T18 T19 T21 T22 T23 T25 T26 T27 T29 T30 T31 REFP1 REFP2 REFP3 REFN1 REFN2 REFN3

* calibration forces range 4
XCALB VDD VSS CAL CALB rs_inv

* range decode, range r is C(r) and CB(r+1)
XG0 VDD VSS CB1 CALB SELB0 rs_nand2
XG1 VDD VSS C1 CB2 CALB SELB1 rs_nand3
XG2 VDD VSS C2 CB3 CALB SELB2 rs_nand3
XG3 VDD VSS C3 CB4 CALB SELB3 rs_nand3
XG5 VDD VSS C5 CB6 CALB SELB5 rs_nand3
XG6 VDD VSS C6 CB7 CALB SELB6 rs_nand3
XG7 VDD VSS C7 CALB SELB7 rs_nand2
XG4A VDD VSS C4 CB5 HIT4B rs_nand2
XG4 VDD VSS HIT4B CALB SEL4 rs_nand2
XI4 VDD VSS SEL4 SELB4 rs_inv
XI0 VDD VSS SELB0 SEL0 rs_inv
XI1 VDD VSS SELB1 SEL1 rs_inv
XI2 VDD VSS SELB2 SEL2 rs_inv
XI3 VDD VSS SELB3 SEL3 rs_inv
XI5 VDD VSS SELB5 SEL5 rs_inv
XI6 VDD VSS SELB6 SEL6 rs_inv
XI7 VDD VSS SELB7 SEL7 rs_inv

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
XSP01 T1 REFP1 SEL0 SELB0 rs_switch
XSN01 T31 REFN1 SEL0 SELB0 rs_switch
XSP02 T2 REFP2 SEL0 SELB0 rs_switch
XSN02 T30 REFN2 SEL0 SELB0 rs_switch
XSP03 T3 REFP3 SEL0 SELB0 rs_switch
XSN03 T29 REFN3 SEL0 SELB0 rs_switch
XSP11 T5 REFP1 SEL1 SELB1 rs_switch
XSN11 T27 REFN1 SEL1 SELB1 rs_switch
XSP12 T6 REFP2 SEL1 SELB1 rs_switch
XSN12 T26 REFN2 SEL1 SELB1 rs_switch
XSP13 T7 REFP3 SEL1 SELB1 rs_switch
XSN13 T25 REFN3 SEL1 SELB1 rs_switch
XSP21 T9 REFP1 SEL2 SELB2 rs_switch
XSN21 T23 REFN1 SEL2 SELB2 rs_switch
XSP22 T10 REFP2 SEL2 SELB2 rs_switch
XSN22 T22 REFN2 SEL2 SELB2 rs_switch
XSP23 T11 REFP3 SEL2 SELB2 rs_switch
XSN23 T21 REFN3 SEL2 SELB2 rs_switch
XSP31 T13 REFP1 SEL3 SELB3 rs_switch
XSN31 T19 REFN1 SEL3 SELB3 rs_switch
XSP32 T14 REFP2 SEL3 SELB3 rs_switch
XSN32 T18 REFN2 SEL3 SELB3 rs_switch
XSP33 T15 REFP3 SEL3 SELB3 rs_switch
XSN33 T17 REFN3 SEL3 SELB3 rs_switch
XSP41 T17 REFP1 SEL4 SELB4 rs_switch
XSN41 T15 REFN1 SEL4 SELB4 rs_switch
XSP42 T18 REFP2 SEL4 SELB4 rs_switch
XSN42 T14 REFN2 SEL4 SELB4 rs_switch
XSP43 T19 REFP3 SEL4 SELB4 rs_switch
XSN43 T13 REFN3 SEL4 SELB4 rs_switch
XSP51 T21 REFP1 SEL5 SELB5 rs_switch
XSN51 T11 REFN1 SEL5 SELB5 rs_switch
XSP52 T22 REFP2 SEL5 SELB5 rs_switch
XSN52 T10 REFN2 SEL5 SELB5 rs_switch
XSP53 T23 REFP3 SEL5 SELB5 rs_switch
XSN53 T9 REFN3 SEL5 SELB5 rs_switch
XSP61 T25 REFP1 SEL6 SELB6 rs_switch
XSN61 T7 REFN1 SEL6 SELB6 rs_switch
XSP62 T26 REFP2 SEL6 SELB6 rs_switch
XSN62 T6 REFN2 SEL6 SELB6 rs_switch
XSP63 T27 REFP3 SEL6 SELB6 rs_switch
XSN63 T5 REFN3 SEL6 SELB6 rs_switch
XSP71 T29 REFP1 SEL7 SELB7 rs_switch
XSN71 T3 REFN1 SEL7 SELB7 rs_switch
XSP72 T30 REFP2 SEL7 SELB7 rs_switch
XSN72 T2 REFN2 SEL7 SELB7 rs_switch
XSP73 T31 REFP3 SEL7 SELB7 rs_switch
XSN73 T1 REFN3 SEL7 SELB7 rs_switch

* reference wiring, 60 um of met2 to the fine slice each
CWP1 REFP1 VSS 6f
CWN1 REFN1 VSS 6f
CWP2 REFP2 VSS 6f
CWN2 REFN2 VSS 6f
CWP3 REFP3 VSS 6f
CWN3 REFN3 VSS 6f

.ends range_select
