* Vouta coarse comparator slice

.subckt coarse_slice VDD VSS VINP VINN REFP REFN SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL NBIAS
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUTP OUTN VALID

* input sampling switches
* Every switch body sits on a rail, so no open switch forward-biases a junction.
XMNIP GIP SMPI VINP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switches: the hold needs only 9 kohm, and their charge kicks the input and the taps
XMPIP GIP SMPIB VINP VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ carries the upper half of the input range
XMNIN GIN SMPI VINN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPIN GIN SMPIB VINN VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* calibration switches, references onto the input capacitors
XMNCP GIP SMPC REFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCP GIP SMPCB REFP VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNCN GIN SMPC REFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCN GIN SMPCB REFN VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reference sampling switches
XMNRP GRP SMP REFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the input switch so the four gates kick alike
XMPRP GRP SMPB REFP VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNRN GRN SMP REFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRN GRN SMPB REFN VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Dummy switches are held off so that each reference capacitor carries the same
* junction and overlap load as an input capacitor, which has two switches.
XMNDP GRP VSS REFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDP GRP VDD REFP VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNDN GRN VSS REFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDN GRN VDD REFN VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* hold capacitors
XCIP GIP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, top plate on the pair gate
XCIN GIN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRP GRP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRN GRN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input pairs, VINP and REFN pull XA, REFP and VINN pull XB
XMIP XA GIP S1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.225 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nearer moderate inversion for a flatter trim gain over corners, same gate area for the same mismatch
XMRP XB GRP S1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.225 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIN XB GIN S2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.225 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRN XA GRN S2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.225 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Each pair has its own tail. At the end positions one pair sits at 0.6 V and the
* other at 1.2 V, and a shared tail would be taken entirely by the upper pair.
XMT1 T1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 uA from the 10 uA bias diode; less tail current raised the trim span at ss more than the step at ff
XMT2 T2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS1 S1 PHI1 T1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch above the mirror keeps the kick off NBIAS
XMS2 S2 PHI1 T2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch
XMLA LA LB XA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerates about 10 fF in 0.2 ns
XMLB LB LA XB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKA LA LB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKB LB LA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while PHI1 is low
XMRA LA PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores VDD well inside the low phase
XMRB LB PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXA XA PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXB XB PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim bit drivers, TE is the inverse of the bit and TD follows it
XMEN0 TE0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP0 TE0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN0 TD0 TE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP0 TD0 TE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEN1 TE1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP1 TE1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN1 TD1 TE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP1 TD1 TE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEN2 TE2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP2 TE2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN2 TD2 TE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2 TD2 TE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEN3 TE3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ upper bits scaled so the plates hold against the XA swing
XMEP3 TE3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDN3 TD3 TE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDP3 TD3 TE3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEN4 TE4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEP4 TE4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMDN4 TD4 TE4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDP4 TD4 TE4 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMEN5 TE5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMEP5 TE5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMDN5 TD5 TE5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMDP5 TD5 TE5 VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* Trim capacitors. A plate at VSS inverts the channel under XA or XB and loads the
* node, a plate at VDD leaves it depleted. Bit i loads XA when set and XB when
* clear, so the imbalance is (2 x code - 63) units and code 63 is most positive.
XMTA0 TE0 XA TE0 VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.16 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ unit; w=0.52 makes up for the 12 fF of drawn wiring on XA, l=0.16 keeps the ff step under 2.2 mV
XMTB0 TD0 XB TD0 VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.16 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XMTA1 TE1 XA TE1 VSS sky130_fd_pr__nfet_01v8 w=1.005 l=0.16 ad=0.2914 as=0.2914 pd=2.59 ps=2.59 $ 0.035 um less a unit, for the narrow-width loss of the unit
XMTB1 TD1 XB TD1 VSS sky130_fd_pr__nfet_01v8 w=1.005 l=0.16 ad=0.2914 as=0.2914 pd=2.59 ps=2.59
XMTA2 TE2 XA TE2 VSS sky130_fd_pr__nfet_01v8 w=1.975 l=0.16 ad=0.5727 as=0.5727 pd=4.53 ps=4.53
XMTB2 TD2 XB TD2 VSS sky130_fd_pr__nfet_01v8 w=1.975 l=0.16 ad=0.5727 as=0.5727 pd=4.53 ps=4.53
XMTA3 TE3 XA TE3 VSS sky130_fd_pr__nfet_01v8 w=3.915 l=0.16 ad=1.1353 as=1.1353 pd=8.41 ps=8.41
XMTB3 TD3 XB TD3 VSS sky130_fd_pr__nfet_01v8 w=3.915 l=0.16 ad=1.1353 as=1.1353 pd=8.41 ps=8.41
XMTA4 TE4 XA TE4 VSS sky130_fd_pr__nfet_01v8 w=7.795 l=0.16 ad=2.2605 as=2.2605 pd=16.17 ps=16.17
XMTB4 TD4 XB TD4 VSS sky130_fd_pr__nfet_01v8 w=7.795 l=0.16 ad=2.2605 as=2.2605 pd=16.17 ps=16.17
XMTA5 TE5 XA TE5 VSS sky130_fd_pr__nfet_01v8 w=15.555 l=0.16 ad=4.5109 as=4.5109 pd=31.69 ps=31.69
XMTB5 TD5 XB TD5 VSS sky130_fd_pr__nfet_01v8 w=15.555 l=0.16 ad=4.5109 as=4.5109 pd=31.69 ps=31.69

* half-step unit, on only in calibration
* It loads XA while CAL is high, so calibration reads every code half a step higher, the
* counter stops half a step early, and conversion sees the stop code's threshold within
* half a step either way of the input. Present in both modes it would be absorbed.
XMEH TEH CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEPH TEH CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTAH TEH XA TEH VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.16 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ one bit-0 unit, half of a code step
XMTBH VDD XB VDD VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.16 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ dummy held depleted, so XA and XB carry the same load in conversion

* outputs, low in reset
XMOPN OUTP LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives 10 fF of flop gates
XMOPP OUTP LA VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMONN OUTN LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMONP OUTN LB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* VALID as the NAND of the latch nodes
XMVN1 VALID LA NV VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair sized for the same fall as OUTP
XMVN2 NV LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMVP1 VALID LA VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMVP2 VALID LB VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* wiring
.ends coarse_slice
