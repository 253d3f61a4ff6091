* Vouta fine plate probe

* supplies
VDD VDD 0 {vdd}
VDDCK VDDCK 0 {vdd}
VSS VSS 0 0

* ladder ends through the reference buffer's output resistance
VREFP VREFP_SRC 0 1.3
RREFP VREFP_SRC VREFP 20
VREFN VREFN_SRC 0 0.5
RREFN VREFN_SRC VREFN 20
XLAD VREFP VREFN VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 ladder

* bias current into the IP
IBIAS VDD IBIAS 10u

* clock as in the offset benches, high at the operating point
VCLK CLK_SRC 0 PULSE({vdd} 0 6.25n 50p 50p 6.2n 12.5n)
XCKBUF CLK_SRC VSS VSS VDDCK VDDCK CLK sky130_fd_sc_hd__clkbuf_4

* coarse VALIDs at the end of their 1.45 ns budget, cleared with PHI1
VVALID VALID_SRC 0 PULSE(0 {vdd} 7.7n 50p 50p 5.25n 12.5n)
RVALID VALID_SRC VALIDC 2k

* control
XCTL VDD VSS CLK CAL IBIAS VALIDC VALIDC VALIDC VALIDC VALIDC VALIDC VALIDC VF1 VF2 VF3 RANGED
+ SMP SMPB SMPI SMPIB SMPC SMPCB SMPF SMPFB SMPFC SMPFCB TOP TOPB PHI1 PHI2 DONE1 DONE2 control

* gates of the seven coarse slices on the shared clocks
CLSMP SMP VSS 25f
CLSMPB SMPB VSS 75f
CLSMPI SMPI VSS 25f
CLSMPIB SMPIB VSS 75f
CLSMPC SMPC VSS 25f
CLSMPCB SMPCB VSS 75f
CLPHI1 PHI1 VSS 200f
CLPHI2 PHI2 VSS 40f
CLDONE1 DONE1 VSS 2f
CLDONE2 DONE2 VSS 2f

* range lines and calibration
* Cycles 0 and 1 convert at range 4, 2 to 5 calibrate, 6 to 9 convert at range 0, 10 to
* 13 at range 4 and 14 to 17 at range 7. The range code changes while the lines are low,
* and each line rises and clears with the coarse VALIDs, as the first-stage outputs do.
VRANGE RANGE 0 PWL(0 4 76n 4 76.05n 0 126n 0 126.05n 4 176n 4 176.05n 7)
VCAL CAL_SRC 0 PWL(0 0 26n 0 26.05n {vdd} 76n {vdd} 76.05n 0)
RCAL CAL_SRC CAL 2k
XRS VDD VSS CAL DONE2 RH1 RH2 RH3 RH4 RH5 RH6 RH7 RL1 RL2 RL3 RL4 RL5 RL6 RL7
+ T1 T2 T3 T5 T6 T7 T9 T10 T11 T13 T14 T15 T17 T18 T19 T21 T22 T23 T25 T26 T27 T29 T30 T31
+ REFP1 REFP2 REFP3 REFN1 REFN2 REFN3 RANGED range_select
BRH1 LRH1 0 V={v(RANGE) > 0.5 ? v(VALID_SRC) : 0}
BRL1 LRL1 0 V={v(RANGE) > 0.5 ? 0 : v(VALID_SRC)}
RRH1 LRH1 RH1 2k
RRL1 LRL1 RL1 2k
BRH2 LRH2 0 V={v(RANGE) > 1.5 ? v(VALID_SRC) : 0}
BRL2 LRL2 0 V={v(RANGE) > 1.5 ? 0 : v(VALID_SRC)}
RRH2 LRH2 RH2 2k
RRL2 LRL2 RL2 2k
BRH3 LRH3 0 V={v(RANGE) > 2.5 ? v(VALID_SRC) : 0}
BRL3 LRL3 0 V={v(RANGE) > 2.5 ? 0 : v(VALID_SRC)}
RRH3 LRH3 RH3 2k
RRL3 LRL3 RL3 2k
BRH4 LRH4 0 V={v(RANGE) > 3.5 ? v(VALID_SRC) : 0}
BRL4 LRL4 0 V={v(RANGE) > 3.5 ? 0 : v(VALID_SRC)}
RRH4 LRH4 RH4 2k
RRL4 LRL4 RL4 2k
BRH5 LRH5 0 V={v(RANGE) > 4.5 ? v(VALID_SRC) : 0}
BRL5 LRL5 0 V={v(RANGE) > 4.5 ? 0 : v(VALID_SRC)}
RRH5 LRH5 RH5 2k
RRL5 LRL5 RL5 2k
BRH6 LRH6 0 V={v(RANGE) > 5.5 ? v(VALID_SRC) : 0}
BRL6 LRL6 0 V={v(RANGE) > 5.5 ? 0 : v(VALID_SRC)}
RRH6 LRH6 RH6 2k
RRL6 LRL6 RL6 2k
BRH7 LRH7 0 V={v(RANGE) > 6.5 ? v(VALID_SRC) : 0}
BRL7 LRL7 0 V={v(RANGE) > 6.5 ? 0 : v(VALID_SRC)}
RRH7 LRH7 RH7 2k
RRL7 LRL7 RL7 2k

* inputs at each slot's own taps of the range, through 500 ohm a side
BINP1 INP_SRC1 0 V={v(RANGE) < 0.5 ? v(T1) : v(RANGE) < 1.5 ? v(T5) : v(RANGE) < 2.5 ? v(T9) : v(RANGE) < 3.5 ? v(T13) : v(RANGE) < 4.5 ? v(T17) : v(RANGE) < 5.5 ? v(T21) : v(RANGE) < 6.5 ? v(T25) : v(T29)}
BINN1 INN_SRC1 0 V={v(RANGE) < 0.5 ? v(T31) : v(RANGE) < 1.5 ? v(T27) : v(RANGE) < 2.5 ? v(T23) : v(RANGE) < 3.5 ? v(T19) : v(RANGE) < 4.5 ? v(T15) : v(RANGE) < 5.5 ? v(T11) : v(RANGE) < 6.5 ? v(T7) : v(T3)}
RINP1 INP_SRC1 VINP1 500
RINN1 INN_SRC1 VINN1 500
CWINP1 VINP1 VSS 30f
CWINN1 VINN1 VSS 30f
BINP2 INP_SRC2 0 V={v(RANGE) < 0.5 ? v(T2) : v(RANGE) < 1.5 ? v(T6) : v(RANGE) < 2.5 ? v(T10) : v(RANGE) < 3.5 ? v(T14) : v(RANGE) < 4.5 ? v(T18) : v(RANGE) < 5.5 ? v(T22) : v(RANGE) < 6.5 ? v(T26) : v(T30)}
BINN2 INN_SRC2 0 V={v(RANGE) < 0.5 ? v(T30) : v(RANGE) < 1.5 ? v(T26) : v(RANGE) < 2.5 ? v(T22) : v(RANGE) < 3.5 ? v(T18) : v(RANGE) < 4.5 ? v(T14) : v(RANGE) < 5.5 ? v(T10) : v(RANGE) < 6.5 ? v(T6) : v(T2)}
RINP2 INP_SRC2 VINP2 500
RINN2 INN_SRC2 VINN2 500
CWINP2 VINP2 VSS 30f
CWINN2 VINN2 VSS 30f
BINP3 INP_SRC3 0 V={v(RANGE) < 0.5 ? v(T3) : v(RANGE) < 1.5 ? v(T7) : v(RANGE) < 2.5 ? v(T11) : v(RANGE) < 3.5 ? v(T15) : v(RANGE) < 4.5 ? v(T19) : v(RANGE) < 5.5 ? v(T23) : v(RANGE) < 6.5 ? v(T27) : v(T31)}
BINN3 INN_SRC3 0 V={v(RANGE) < 0.5 ? v(T29) : v(RANGE) < 1.5 ? v(T25) : v(RANGE) < 2.5 ? v(T21) : v(RANGE) < 3.5 ? v(T17) : v(RANGE) < 4.5 ? v(T13) : v(RANGE) < 5.5 ? v(T9) : v(RANGE) < 6.5 ? v(T5) : v(T1)}
RINP3 INP_SRC3 VINP3 500
RINN3 INN_SRC3 VINN3 500
CWINP3 VINP3 VSS 30f
CWINN3 VINN3 VSS 30f

* fine comparators at trim code 32, latches idle
* PHI2 is held low at the slices, so that no latch kicks the top plates before their
* settled value is read; the control block's PHI2 marks the time of the decision.
XF1 VDD VSS VINP1 VINN1 REFP1 REFN1 T16 TOP TOPB SMPF SMPFB SMPFC SMPFCB
+ T17 T15 VSS CAL IBIAS VSS VSS VSS VSS VSS TRIMHIGH F1 FB1 VF1 fine_slice
XF2 VDD VSS VINP2 VINN2 REFP2 REFN2 T16 TOP TOPB SMPF SMPFB SMPFC SMPFCB
+ T18 T14 VSS CAL IBIAS VSS VSS VSS VSS VSS TRIMHIGH F2 FB2 VF2 fine_slice
XF3 VDD VSS VINP3 VINN3 REFP3 REFN3 T16 TOP TOPB SMPF SMPFB SMPFC SMPFCB
+ T19 T13 VSS CAL IBIAS VSS VSS VSS VSS VSS TRIMHIGH F3 FB3 VF3 fine_slice
RTRIM VDD TRIMHIGH 2k
CLF1 F1 VSS 1.68f
CLF2 F2 VSS 1.68f
CLF3 F3 VSS 1.68f

.option klu trtol=1
.control
set num_threads=1
save v(CLK) v(SMPF) v(SMPFC) v(PHI2) v(REFP1) v(REFN1) v(REFP2) v(REFN2) v(REFP3) v(REFN3)
+ v(xf1.gp) v(xf1.gn) v(xf2.gp) v(xf2.gn) v(xf3.gp) v(xf3.gn)
echo running 18 cycles of the fine slices with idle latches
tran 10p 226n 0 100p
wrdata probe.dat v(CLK) v(SMPF) v(SMPFC) v(PHI2) v(REFP1) v(REFN1) v(REFP2) v(REFN2) v(REFP3) v(REFN3)
+ v(xf1.gp) v(xf1.gn) v(xf2.gp) v(xf2.gn) v(xf3.gp) v(xf3.gn)
rusage time elapsed totiter accept rejected
.endc
.end
