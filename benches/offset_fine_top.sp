* Vouta fine offset bench in the top level
* Written by scripts/make_offset_decks.py: edit the script and run it again.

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

* clock, 50 ps edges into a kit clock buffer, falling edge samples
* The clock starts high, so the operating point finds every comparator in reset and the
* decoupled taps at their values; the edges after time zero are those of a clock that
* rises at zero.
VCLK CLK_SRC 0 PULSE({vdd} 0 6.25n 50p 50p 6.2n 12.5n)
XCKBUF CLK_SRC VSS VSS VDDCK VDDCK CLK sky130_fd_sc_hd__clkbuf_4

* control
XCTL VDD VSS CLK CAL IBIAS VC1 VC2 VC3 VC4 VC5 VC6 VC7 VF1 VF2 VF3 RANGED
+ SMP SMPB SMPI SMPIB SMPC SMPCB SMPF SMPFB SMPFC SMPFCB TOP TOPB PHI1 PHI2 DONE1 DONE2 control

* first stage as in the quantizer, on the input of slot 2
* It shares the clocks, the bias, the ladder and VCM with the fine slices, picks the
* range from slot 2's input and is calibrated with them, so DONE1, PHI2 and the range
* gates move as they do in the quantizer, in calibration and in conversion.
XC1 VDD VSS VINP2 VINN2 T4 T28 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIMC1_0 TRIMC1_1 TRIMC1_2 TRIMC1_3 TRIMC1_4 TRIMC1_5 CP1 CN1 VC1 coarse_slice
XC2 VDD VSS VINP2 VINN2 T8 T24 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIMC2_0 TRIMC2_1 TRIMC2_2 TRIMC2_3 TRIMC2_4 TRIMC2_5 CP2 CN2 VC2 coarse_slice
XC3 VDD VSS VINP2 VINN2 T12 T20 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIMC3_0 TRIMC3_1 TRIMC3_2 TRIMC3_3 TRIMC3_4 TRIMC3_5 CP3 CN3 VC3 coarse_slice
XC4 VDD VSS VINP2 VINN2 T16 T16 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIMC4_0 TRIMC4_1 TRIMC4_2 TRIMC4_3 TRIMC4_4 TRIMC4_5 CP4 CN4 VC4 coarse_slice
XC5 VDD VSS VINP2 VINN2 T20 T12 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIMC5_0 TRIMC5_1 TRIMC5_2 TRIMC5_3 TRIMC5_4 TRIMC5_5 CP5 CN5 VC5 coarse_slice
XC6 VDD VSS VINP2 VINN2 T24 T8 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIMC6_0 TRIMC6_1 TRIMC6_2 TRIMC6_3 TRIMC6_4 TRIMC6_5 CP6 CN6 VC6 coarse_slice
XC7 VDD VSS VINP2 VINN2 T28 T4 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIMC7_0 TRIMC7_1 TRIMC7_2 TRIMC7_3 TRIMC7_4 TRIMC7_5 CP7 CN7 VC7 coarse_slice

* range select from the first-stage decisions, CAL selects range 4
XRS VDD VSS CAL DONE2 CP1 CP2 CP3 CP4 CP5 CP6 CP7 CN1 CN2 CN3 CN4 CN5 CN6 CN7
+ T1 T2 T3 T5 T6 T7 T9 T10 T11 T13 T14 T15 T17 T18 T19 T21 T22 T23 T25 T26 T27 T29 T30 T31
+ REFP1 REFP2 REFP3 REFN1 REFN2 REFN3 RANGED range_select

* fine comparators, top plates biased at VCM
XF1 VDD VSS VINP1 VINN1 REFP1 REFN1 T16 TOP TOPB SMPF SMPFB SMPFC SMPFCB
+ T17 T15 PHI2 CAL IBIAS
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 FP1 FN1 VF1 fine_slice
XF2 VDD VSS VINP2 VINN2 REFP2 REFN2 T16 TOP TOPB SMPF SMPFB SMPFC SMPFCB
+ T18 T14 PHI2 CAL IBIAS
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 FP2 FN2 VF2 fine_slice
XF3 VDD VSS VINP3 VINN3 REFP3 REFN3 T16 TOP TOPB SMPF SMPFB SMPFC SMPFCB
+ T19 T13 PHI2 CAL IBIAS
+ TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM3_5 FP3 FN3 VF3 fine_slice

* held outputs, read by the search logic as the user's register reads the pins
XHOLD VDD VSS CLK PHI1 CP1 CP2 CP3 CP4 CP5 CP6 CP7 FP1 FP2 FP3
+ C1 C2 C3 C4 C5 C6 C7 F1 F2 F3 output_hold

* wiring as in the quantizer, and the pins of kit flops on the outputs
CWCP1 CP1 VSS 6f
CWCP2 CP2 VSS 6f
CWCP3 CP3 VSS 6f
CWCP4 CP4 VSS 6f
CWCP5 CP5 VSS 6f
CWCP6 CP6 VSS 6f
CWCP7 CP7 VSS 6f
CWCN1 CN1 VSS 6f
CWCN2 CN2 VSS 6f
CWCN3 CN3 VSS 6f
CWCN4 CN4 VSS 6f
CWCN5 CN5 VSS 6f
CWCN6 CN6 VSS 6f
CWCN7 CN7 VSS 6f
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
.include $ROOT/benches/pin_loads.inc

* search inputs
* Each comparator has its own input, 0.25 mV a search code about its own references,
* so that every search runs alone. The resistor DAC gives VDD x code / 512.
* The plates track the input while the first stage resets, so the input follows the
* taps of the range under search, picked by the search logic's static range code. Each
* level is referred to the ladder's division of the voltage between its pins.
VHALF HALF 0 {vdd/2}
RSD1_0 S1_0 SD1 256k
RSD1_1 S1_1 SD1 128k
RSD1_2 S1_2 SD1 64k
RSD1_3 S1_3 SD1 32k
RSD1_4 S1_4 SD1 16k
RSD1_5 S1_5 SD1 8k
RSD1_6 S1_6 SD1 4k
RSD1_7 S1_7 SD1 2k
RSD1_8 S1_8 SD1 1k
RSD1_G SD1 0 256k
BREFP1 RP1 0 V={v(RANGE) < 0.5 ? v(VREFN) + 1/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 1.5 ? v(VREFN) + 5/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 2.5 ? v(VREFN) + 9/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 3.5 ? v(VREFN) + 13/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 4.5 ? v(VREFN) + 17/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 5.5 ? v(VREFN) + 21/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 6.5 ? v(VREFN) + 25/32 * (v(VREFP) - v(VREFN)) : v(VREFN) + 29/32 * (v(VREFP) - v(VREFN))}
BREFN1 RN1 0 V={v(RANGE) < 0.5 ? v(VREFN) + 31/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 1.5 ? v(VREFN) + 27/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 2.5 ? v(VREFN) + 23/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 3.5 ? v(VREFN) + 19/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 4.5 ? v(VREFN) + 15/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 5.5 ? v(VREFN) + 11/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 6.5 ? v(VREFN) + 7/32 * (v(VREFP) - v(VREFN)) : v(VREFN) + 3/32 * (v(VREFP) - v(VREFN))}
EINP1 INP_SRC1 RP1 SD1 HALF {0.064/vdd}
EINN1 INN_SRC1 RN1 HALF SD1 {0.064/vdd}
RINP1 INP_SRC1 VINP1 500
RINN1 INN_SRC1 VINN1 500
CWINP1 VINP1 VSS 30f
CWINN1 VINN1 VSS 30f
RSD2_0 S2_0 SD2 256k
RSD2_1 S2_1 SD2 128k
RSD2_2 S2_2 SD2 64k
RSD2_3 S2_3 SD2 32k
RSD2_4 S2_4 SD2 16k
RSD2_5 S2_5 SD2 8k
RSD2_6 S2_6 SD2 4k
RSD2_7 S2_7 SD2 2k
RSD2_8 S2_8 SD2 1k
RSD2_G SD2 0 256k
BREFP2 RP2 0 V={v(RANGE) < 0.5 ? v(VREFN) + 2/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 1.5 ? v(VREFN) + 6/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 2.5 ? v(VREFN) + 10/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 3.5 ? v(VREFN) + 14/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 4.5 ? v(VREFN) + 18/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 5.5 ? v(VREFN) + 22/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 6.5 ? v(VREFN) + 26/32 * (v(VREFP) - v(VREFN)) : v(VREFN) + 30/32 * (v(VREFP) - v(VREFN))}
BREFN2 RN2 0 V={v(RANGE) < 0.5 ? v(VREFN) + 30/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 1.5 ? v(VREFN) + 26/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 2.5 ? v(VREFN) + 22/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 3.5 ? v(VREFN) + 18/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 4.5 ? v(VREFN) + 14/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 5.5 ? v(VREFN) + 10/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 6.5 ? v(VREFN) + 6/32 * (v(VREFP) - v(VREFN)) : v(VREFN) + 2/32 * (v(VREFP) - v(VREFN))}
EINP2 INP_SRC2 RP2 SD2 HALF {0.064/vdd}
EINN2 INN_SRC2 RN2 HALF SD2 {0.064/vdd}
RINP2 INP_SRC2 VINP2 500
RINN2 INN_SRC2 VINN2 500
CWINP2 VINP2 VSS 30f
CWINN2 VINN2 VSS 30f
RSD3_0 S3_0 SD3 256k
RSD3_1 S3_1 SD3 128k
RSD3_2 S3_2 SD3 64k
RSD3_3 S3_3 SD3 32k
RSD3_4 S3_4 SD3 16k
RSD3_5 S3_5 SD3 8k
RSD3_6 S3_6 SD3 4k
RSD3_7 S3_7 SD3 2k
RSD3_8 S3_8 SD3 1k
RSD3_G SD3 0 256k
BREFP3 RP3 0 V={v(RANGE) < 0.5 ? v(VREFN) + 3/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 1.5 ? v(VREFN) + 7/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 2.5 ? v(VREFN) + 11/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 3.5 ? v(VREFN) + 15/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 4.5 ? v(VREFN) + 19/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 5.5 ? v(VREFN) + 23/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 6.5 ? v(VREFN) + 27/32 * (v(VREFP) - v(VREFN)) : v(VREFN) + 31/32 * (v(VREFP) - v(VREFN))}
BREFN3 RN3 0 V={v(RANGE) < 0.5 ? v(VREFN) + 29/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 1.5 ? v(VREFN) + 25/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 2.5 ? v(VREFN) + 21/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 3.5 ? v(VREFN) + 17/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 4.5 ? v(VREFN) + 13/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 5.5 ? v(VREFN) + 9/32 * (v(VREFP) - v(VREFN)) : v(RANGE) < 6.5 ? v(VREFN) + 5/32 * (v(VREFP) - v(VREFN)) : v(VREFN) + 1/32 * (v(VREFP) - v(VREFN))}
EINP3 INP_SRC3 RP3 SD3 HALF {0.064/vdd}
EINN3 INN_SRC3 RN3 HALF SD3 {0.064/vdd}
RINP3 INP_SRC3 VINP3 500
RINN3 INN_SRC3 VINN3 500
CWINP3 VINP3 VSS 30f
CWINN3 VINN3 VSS 30f

* reset of the search logic
VRST RST_SRC 0 PWL(0 0 20n 0 20.05n {vdd})

* bridges into the search logic
ASENSE [CLK RST_SRC VSS VSS VSS VSS F3 F2 F1 C7 C6 C5 C4 C3 C2 C1]
+ [DCLK DRST D7 D6 D5 D4 D3 D2 D1 E7 E6 E5 E4 E3 E2 E1] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* search logic and sequencer, ports in declaration order and each port MSB first
* The output delay exceeds the largest time step, because Icarus cannot step back when
* ngspice cuts back a step that it has already run past.
ASEQ [DCLK DRST D7 D6 D5 D4 D3 D2 D1 E7 E6 E5 E4 E3 E2 E1]
+ [DCAL DT1_5 DT1_4 DT1_3 DT1_2 DT1_1 DT1_0 DT2_5 DT2_4 DT2_3 DT2_2 DT2_1
+ DT2_0 DT3_5 DT3_4 DT3_3 DT3_2 DT3_1 DT3_0 DTX4_5 DTX4_4 DTX4_3 DTX4_2 DTX4_1
+ DTX4_0 DTX5_5 DTX5_4 DTX5_3 DTX5_2 DTX5_1 DTX5_0 DTX6_5 DTX6_4 DTX6_3 DTX6_2 DTX6_1
+ DTX6_0 DTX7_5 DTX7_4 DTX7_3 DTX7_2 DTX7_1 DTX7_0 DS1_8 DS1_7 DS1_6 DS1_5 DS1_4
+ DS1_3 DS1_2 DS1_1 DS1_0 DS2_8 DS2_7 DS2_6 DS2_5 DS2_4 DS2_3 DS2_2 DS2_1
+ DS2_0 DS3_8 DS3_7 DS3_6 DS3_5 DS3_4 DS3_3 DS3_2 DS3_1 DS3_0 DSX4_8 DSX4_7
+ DSX4_6 DSX4_5 DSX4_4 DSX4_3 DSX4_2 DSX4_1 DSX4_0 DSX5_8 DSX5_7 DSX5_6 DSX5_5 DSX5_4
+ DSX5_3 DSX5_2 DSX5_1 DSX5_0 DSX6_8 DSX6_7 DSX6_6 DSX6_5 DSX6_4 DSX6_3 DSX6_2 DSX6_1
+ DSX6_0 DSX7_8 DSX7_7 DSX7_6 DSX7_5 DSX7_4 DSX7_3 DSX7_2 DSX7_1 DSX7_0 DRH7 DRH6
+ DRH5 DRH4 DRH3 DRH2 DRH1 DRL7 DRL6 DRL5 DRL4 DRL3 DRL2 DRL1
+ DDONE DFT4_2 DFT4_1 DFT4_0 DFT3_5 DFT3_4 DFT3_3 DFT3_2 DFT3_1 DFT3_0 DFT2_5 DFT2_4
+ DFT2_3 DFT2_2 DFT2_1 DFT2_0 DFT1_5 DFT1_4 DFT1_3 DFT1_2 DFT1_1 DFT1_0 DFT7_5 DFT7_4
+ DFT7_3 DFT7_2 DFT7_1 DFT7_0 DFT6_5 DFT6_4 DFT6_3 DFT6_2 DFT6_1 DFT6_0 DFT5_5 DFT5_4
+ DFT5_3 DFT5_2 DFT5_1 DFT5_0 DFT4_5 DFT4_4 DFT4_3] search
.model search d_cosim simulation="ivlng" delay=500p
+ sim_args=["$ROOT/build/cosim/vouta_offset_fine_top.vvp"]

* calibration mode, trims and search codes, 50 ps edges through a standard cell's drive resistance
ACAL [DCAL] [CAL_DRV] drive
RCAL CAL_DRV CAL 2k
ATRIM1 [DT1_0 DT1_1 DT1_2 DT1_3 DT1_4 DT1_5]
+ [LT1_0 LT1_1 LT1_2 LT1_3 LT1_4 LT1_5] drive
RTRIM1_0 LT1_0 TRIM1_0 2k
RTRIM1_1 LT1_1 TRIM1_1 2k
RTRIM1_2 LT1_2 TRIM1_2 2k
RTRIM1_3 LT1_3 TRIM1_3 2k
RTRIM1_4 LT1_4 TRIM1_4 2k
RTRIM1_5 LT1_5 TRIM1_5 2k
ATRIM2 [DT2_0 DT2_1 DT2_2 DT2_3 DT2_4 DT2_5]
+ [LT2_0 LT2_1 LT2_2 LT2_3 LT2_4 LT2_5] drive
RTRIM2_0 LT2_0 TRIM2_0 2k
RTRIM2_1 LT2_1 TRIM2_1 2k
RTRIM2_2 LT2_2 TRIM2_2 2k
RTRIM2_3 LT2_3 TRIM2_3 2k
RTRIM2_4 LT2_4 TRIM2_4 2k
RTRIM2_5 LT2_5 TRIM2_5 2k
ATRIM3 [DT3_0 DT3_1 DT3_2 DT3_3 DT3_4 DT3_5]
+ [LT3_0 LT3_1 LT3_2 LT3_3 LT3_4 LT3_5] drive
RTRIM3_0 LT3_0 TRIM3_0 2k
RTRIM3_1 LT3_1 TRIM3_1 2k
RTRIM3_2 LT3_2 TRIM3_2 2k
RTRIM3_3 LT3_3 TRIM3_3 2k
RTRIM3_4 LT3_4 TRIM3_4 2k
RTRIM3_5 LT3_5 TRIM3_5 2k
ASEARCH [DS1_0 DS1_1 DS1_2 DS1_3 DS1_4 DS1_5 DS1_6 DS1_7 DS1_8 DS2_0 DS2_1 DS2_2
+ DS2_3 DS2_4 DS2_5 DS2_6 DS2_7 DS2_8 DS3_0 DS3_1 DS3_2 DS3_3 DS3_4 DS3_5
+ DS3_6 DS3_7 DS3_8]
+ [S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7 S1_8 S2_0 S2_1 S2_2
+ S2_3 S2_4 S2_5 S2_6 S2_7 S2_8 S3_0 S3_1 S3_2 S3_3 S3_4 S3_5
+ S3_6 S3_7 S3_8] drive
ADONE [DDONE] [DONE] drive
* first-stage trims
ATRIMC1 [DFT1_0 DFT1_1 DFT1_2 DFT1_3 DFT1_4 DFT1_5]
+ [LTC1_0 LTC1_1 LTC1_2 LTC1_3 LTC1_4 LTC1_5] drive
RTRIMC1_0 LTC1_0 TRIMC1_0 2k
RTRIMC1_1 LTC1_1 TRIMC1_1 2k
RTRIMC1_2 LTC1_2 TRIMC1_2 2k
RTRIMC1_3 LTC1_3 TRIMC1_3 2k
RTRIMC1_4 LTC1_4 TRIMC1_4 2k
RTRIMC1_5 LTC1_5 TRIMC1_5 2k
ATRIMC2 [DFT2_0 DFT2_1 DFT2_2 DFT2_3 DFT2_4 DFT2_5]
+ [LTC2_0 LTC2_1 LTC2_2 LTC2_3 LTC2_4 LTC2_5] drive
RTRIMC2_0 LTC2_0 TRIMC2_0 2k
RTRIMC2_1 LTC2_1 TRIMC2_1 2k
RTRIMC2_2 LTC2_2 TRIMC2_2 2k
RTRIMC2_3 LTC2_3 TRIMC2_3 2k
RTRIMC2_4 LTC2_4 TRIMC2_4 2k
RTRIMC2_5 LTC2_5 TRIMC2_5 2k
ATRIMC3 [DFT3_0 DFT3_1 DFT3_2 DFT3_3 DFT3_4 DFT3_5]
+ [LTC3_0 LTC3_1 LTC3_2 LTC3_3 LTC3_4 LTC3_5] drive
RTRIMC3_0 LTC3_0 TRIMC3_0 2k
RTRIMC3_1 LTC3_1 TRIMC3_1 2k
RTRIMC3_2 LTC3_2 TRIMC3_2 2k
RTRIMC3_3 LTC3_3 TRIMC3_3 2k
RTRIMC3_4 LTC3_4 TRIMC3_4 2k
RTRIMC3_5 LTC3_5 TRIMC3_5 2k
ATRIMC4 [DFT4_0 DFT4_1 DFT4_2 DFT4_3 DFT4_4 DFT4_5]
+ [LTC4_0 LTC4_1 LTC4_2 LTC4_3 LTC4_4 LTC4_5] drive
RTRIMC4_0 LTC4_0 TRIMC4_0 2k
RTRIMC4_1 LTC4_1 TRIMC4_1 2k
RTRIMC4_2 LTC4_2 TRIMC4_2 2k
RTRIMC4_3 LTC4_3 TRIMC4_3 2k
RTRIMC4_4 LTC4_4 TRIMC4_4 2k
RTRIMC4_5 LTC4_5 TRIMC4_5 2k
ATRIMC5 [DFT5_0 DFT5_1 DFT5_2 DFT5_3 DFT5_4 DFT5_5]
+ [LTC5_0 LTC5_1 LTC5_2 LTC5_3 LTC5_4 LTC5_5] drive
RTRIMC5_0 LTC5_0 TRIMC5_0 2k
RTRIMC5_1 LTC5_1 TRIMC5_1 2k
RTRIMC5_2 LTC5_2 TRIMC5_2 2k
RTRIMC5_3 LTC5_3 TRIMC5_3 2k
RTRIMC5_4 LTC5_4 TRIMC5_4 2k
RTRIMC5_5 LTC5_5 TRIMC5_5 2k
ATRIMC6 [DFT6_0 DFT6_1 DFT6_2 DFT6_3 DFT6_4 DFT6_5]
+ [LTC6_0 LTC6_1 LTC6_2 LTC6_3 LTC6_4 LTC6_5] drive
RTRIMC6_0 LTC6_0 TRIMC6_0 2k
RTRIMC6_1 LTC6_1 TRIMC6_1 2k
RTRIMC6_2 LTC6_2 TRIMC6_2 2k
RTRIMC6_3 LTC6_3 TRIMC6_3 2k
RTRIMC6_4 LTC6_4 TRIMC6_4 2k
RTRIMC6_5 LTC6_5 TRIMC6_5 2k
ATRIMC7 [DFT7_0 DFT7_1 DFT7_2 DFT7_3 DFT7_4 DFT7_5]
+ [LTC7_0 LTC7_1 LTC7_2 LTC7_3 LTC7_4 LTC7_5] drive
RTRIMC7_0 LTC7_0 TRIMC7_0 2k
RTRIMC7_1 LTC7_1 TRIMC7_1 2k
RTRIMC7_2 LTC7_2 TRIMC7_2 2k
RTRIMC7_3 LTC7_3 TRIMC7_3 2k
RTRIMC7_4 LTC7_4 TRIMC7_4 2k
RTRIMC7_5 LTC7_5 TRIMC7_5 2k
* range code of the search, which places the inputs
ACODE [DRH1 DRH2 DRH3 DRH4 DRH5 DRH6 DRH7]
+ [RC1 RC2 RC3 RC4 RC5 RC6 RC7] drive
BRANGE RANGE 0 V={(v(RC1) + v(RC2) + v(RC3) + v(RC4) + v(RC5) + v(RC6) + v(RC7)) / vdd}
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.option klu
.control
set num_threads=1
save VDD DONE TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3
+ TRIM2_4 TRIM2_5 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM3_5

* run until the search logic is done
echo running the fine offset search, at most 107 cycles
stop when v(DONE) > 0.9
tran 20p 1400n 0 250p
let last = length(time) - 1
let supply = v(VDD)[0]
let ended = time[last] * 1e9
echo search ended at $&ended ns

* read every trim node back
foreach m 1 2 3
  let code = 0
  let weight = 1
  foreach i 0 1 2 3 4 5
    let pin = v(TRIM{$m}_{$i})[last]
    if pin > supply / 2
      let code = code + weight
    end
    let weight = 2 * weight
  end
  echo offset_trim_node slot=$m code=$&code
end
rusage time elapsed totiter accept rejected
.endc

.end
