* Vouta quantizer top

.subckt vouta VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK CAL
+ TRIMC1_0 TRIMC1_1 TRIMC1_2 TRIMC1_3 TRIMC1_4 TRIMC1_5 TRIMC2_0 TRIMC2_1 TRIMC2_2 TRIMC2_3 TRIMC2_4 TRIMC2_5 TRIMC3_0 TRIMC3_1 TRIMC3_2 TRIMC3_3 TRIMC3_4 TRIMC3_5 TRIMC4_0 TRIMC4_1 TRIMC4_2 TRIMC4_3 TRIMC4_4 TRIMC4_5 TRIMC5_0 TRIMC5_1 TRIMC5_2 TRIMC5_3 TRIMC5_4 TRIMC5_5 TRIMC6_0 TRIMC6_1 TRIMC6_2 TRIMC6_3 TRIMC6_4 TRIMC6_5 TRIMC7_0 TRIMC7_1 TRIMC7_2 TRIMC7_3 TRIMC7_4 TRIMC7_5
+ TRIMF1_0 TRIMF1_1 TRIMF1_2 TRIMF1_3 TRIMF1_4 TRIMF1_5 TRIMF2_0 TRIMF2_1 TRIMF2_2 TRIMF2_3 TRIMF2_4 TRIMF2_5 TRIMF3_0 TRIMF3_1 TRIMF3_2 TRIMF3_3 TRIMF3_4 TRIMF3_5
+ C1 C2 C3 C4 C5 C6 C7 F1 F2 F3 DONE1 DONE2

* ladder, T16 is VCM
XLAD VREFP VREFN VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VCM T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 ladder

* control and bias
XCTL VDD VSS CLK CAL IBIAS VC1 VC2 VC3 VC4 VC5 VC6 VC7 VF1 VF2 VF3 RANGED
+ SMP SMPB SMPI SMPIB SMPC SMPCB SMPF SMPFB SMPFC SMPFCB TOP TOPB PHI1 PHI2 DONE1 DONE2 control

* first stage, comparator m at threshold 4m
XC1 VDD VSS VINP VINN T4 T28 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS TRIMC1_0 TRIMC1_1 TRIMC1_2 TRIMC1_3 TRIMC1_4 TRIMC1_5 CP1 CN1 VC1 coarse_slice
XC2 VDD VSS VINP VINN T8 T24 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS TRIMC2_0 TRIMC2_1 TRIMC2_2 TRIMC2_3 TRIMC2_4 TRIMC2_5 CP2 CN2 VC2 coarse_slice
XC3 VDD VSS VINP VINN T12 T20 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS TRIMC3_0 TRIMC3_1 TRIMC3_2 TRIMC3_3 TRIMC3_4 TRIMC3_5 CP3 CN3 VC3 coarse_slice
XC4 VDD VSS VINP VINN VCM VCM SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS TRIMC4_0 TRIMC4_1 TRIMC4_2 TRIMC4_3 TRIMC4_4 TRIMC4_5 CP4 CN4 VC4 coarse_slice
XC5 VDD VSS VINP VINN T20 T12 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS TRIMC5_0 TRIMC5_1 TRIMC5_2 TRIMC5_3 TRIMC5_4 TRIMC5_5 CP5 CN5 VC5 coarse_slice
XC6 VDD VSS VINP VINN T24 T8 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS TRIMC6_0 TRIMC6_1 TRIMC6_2 TRIMC6_3 TRIMC6_4 TRIMC6_5 CP6 CN6 VC6 coarse_slice
XC7 VDD VSS VINP VINN T28 T4 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS TRIMC7_0 TRIMC7_1 TRIMC7_2 TRIMC7_3 TRIMC7_4 TRIMC7_5 CP7 CN7 VC7 coarse_slice

* range select
XRS VDD VSS CAL DONE2 CP1 CP2 CP3 CP4 CP5 CP6 CP7 CN1 CN2 CN3 CN4 CN5 CN6 CN7
+ T1 T2 T3 T5 T6 T7 T9 T10 T11 T13 T14 T15 T17 T18 T19 T21 T22 T23 T25 T26 T27 T29 T30 T31 REFP1 REFP2 REFP3 REFN1 REFN2 REFN3 RANGED range_select

* second stage, top plates biased at VCM, input switches on their own late clock
XF1 VDD VSS VINP VINN REFP1 REFN1 VCM TOP TOPB SMPF SMPFB SMPFC SMPFCB T17 T15 PHI2 CAL IBIAS TRIMF1_0 TRIMF1_1 TRIMF1_2 TRIMF1_3 TRIMF1_4 TRIMF1_5 FP1 FN1 VF1 fine_slice
XF2 VDD VSS VINP VINN REFP2 REFN2 VCM TOP TOPB SMPF SMPFB SMPFC SMPFCB T18 T14 PHI2 CAL IBIAS TRIMF2_0 TRIMF2_1 TRIMF2_2 TRIMF2_3 TRIMF2_4 TRIMF2_5 FP2 FN2 VF2 fine_slice
XF3 VDD VSS VINP VINN REFP3 REFN3 VCM TOP TOPB SMPF SMPFB SMPFC SMPFCB T19 T13 PHI2 CAL IBIAS TRIMF3_0 TRIMF3_1 TRIMF3_2 TRIMF3_3 TRIMF3_4 TRIMF3_5 FP3 FN3 VF3 fine_slice

* held outputs
* The pins C1 to C7 and F1 to F3 hold each decision until the next sampling edge, while
* range select, DONE1 and DONE2 keep the return-to-zero nodes.
XHOLD VDD VSS CLK PHI1 CP1 CP2 CP3 CP4 CP5 CP6 CP7 FP1 FP2 FP3
+ C1 C2 C3 C4 C5 C6 C7 F1 F2 F3 output_hold

* input wiring, 300 um of met2 to the ten slices each
CWINP VINP VSS 30f
CWINN VINN VSS 30f
* first-stage decisions, 60 um to range select and the hold latches each
CWCP1 CP1 VSS 6f
CWCN1 CN1 VSS 6f
CWCP2 CP2 VSS 6f
CWCN2 CN2 VSS 6f
CWCP3 CP3 VSS 6f
CWCN3 CN3 VSS 6f
CWCP4 CP4 VSS 6f
CWCN4 CN4 VSS 6f
CWCP5 CP5 VSS 6f
CWCN5 CN5 VSS 6f
CWCP6 CP6 VSS 6f
CWCN6 CN6 VSS 6f
CWCP7 CP7 VSS 6f
CWCN7 CN7 VSS 6f

* held outputs, 20 um of met2 from the latches at the output edge to the pins each
CWC1 C1 VSS 2f
CWC2 C2 VSS 2f
CWC3 C3 VSS 2f
CWC4 C4 VSS 2f
CWC5 C5 VSS 2f
CWC6 C6 VSS 2f
CWC7 C7 VSS 2f
CWF1 F1 VSS 2f
CWF2 F2 VSS 2f
CWF3 F3 VSS 2f

.ends vouta
