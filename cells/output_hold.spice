* Vouta output hold latches

* one set-clear latch
* The pin is the latch node itself. SET (the comparator's OUTP) pulls QB low and the pin
* high, and CLR pulls the pin low at every sampling edge, before any comparator can
* decide. A low decision therefore needs no input: the pin stays cleared. Should SET
* come while CLR is still high, the pin rises as soon as CLR falls.
.subckt hold_latch VDD VSS SET CLR OUT
XPS1 QS SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ restores QB only after a clear, with time to spare
XPS2 QB OUT QS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS1 QB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ decision path
XNS2 QB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC1 OC CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ on through the whole conversion, so OC waits charged
XPC2 OUT QB OC VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ decision path, about 6 fF with a flop and 20 um of wire
XNC1 OUT CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC2 OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hold_latch

.subckt output_hold VDD VSS CLK PHI1 CP1 CP2 CP3 CP4 CP5 CP6 CP7 FP1 FP2 FP3
+ C1 C2 C3 C4 C5 C6 C7 F1 F2 F3

* clear pulse
* CLR is high from the sampling edge until PHI1 rises, while every comparator is still
* in reset. A comparator that has not decided by the capture edge, or a second stage
* that has not fired, so reads low instead of handing on the previous sample's bit.
* The NOR drives the line itself: its slow rise only delays the clear, which the logic's
* hold window welcomes, and PHI1 ends the pulse through a single nfet.
XPK1 CX CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CLK side, driven by the clock buffer
XPK2 CLR PHI1 CX VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK1 CLR CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNK2 CLR PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ ends the clear as PHI1 rises

* first stage
XHC1 VDD VSS CP1 CLR C1 hold_latch
XHC2 VDD VSS CP2 CLR C2 hold_latch
XHC3 VDD VSS CP3 CLR C3 hold_latch
XHC4 VDD VSS CP4 CLR C4 hold_latch
XHC5 VDD VSS CP5 CLR C5 hold_latch
XHC6 VDD VSS CP6 CLR C6 hold_latch
XHC7 VDD VSS CP7 CLR C7 hold_latch

* second stage
XHF1 VDD VSS FP1 CLR F1 hold_latch
XHF2 VDD VSS FP2 CLR F2 hold_latch
XHF3 VDD VSS FP3 CLR F3 hold_latch

* clear line, 30 um of met1 along the ten latches
CWCLR CLR VSS 3f

.ends output_hold
