* Vouta coarse offset history bench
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

* control, the fine VALIDs held low
XCTL VDD VSS CLK CAL IBIAS VC1 VC2 VC3 VC4 VC5 VC6 VC7 VSS VSS VSS DONE1
+ SMP SMPB SMPI SMPIB SMPC SMPCB SMPF SMPFB SMPFC SMPFCB TOP TOPB PHI1 PHI2 DONE1 DONE2 control

* gates of the three fine slices on the shared clocks
CLSMPF SMPF VSS 22f
CLSMPFB SMPFB VSS 105f
CLSMPFC SMPFC VSS 22f
CLSMPFCB SMPFCB VSS 105f
CLTOP TOP VSS 11f
CLTOPB TOPB VSS 42f
CLPHI2 PHI2 VSS 40f
CLDONE1 DONE1 VSS 2f
CLDONE2 DONE2 VSS 2f

* coarse comparators, comparator m at threshold 4m
XC1 VDD VSS VINP1 VINN1 T4 T28 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 C1 CB1 VC1 coarse_slice
XC2 VDD VSS VINP2 VINN2 T8 T24 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 C2 CB2 VC2 coarse_slice
XC3 VDD VSS VINP3 VINN3 T12 T20 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM3_5 C3 CB3 VC3 coarse_slice
XC4 VDD VSS VINP4 VINN4 T16 T16 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM4_4 TRIM4_5 C4 CB4 VC4 coarse_slice
XC5 VDD VSS VINP5 VINN5 T20 T12 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 TRIM5_5 C5 CB5 VC5 coarse_slice
XC6 VDD VSS VINP6 VINN6 T24 T8 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4 TRIM6_5 C6 CB6 VC6 coarse_slice
XC7 VDD VSS VINP7 VINN7 T28 T4 SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS
+ TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4 TRIM7_5 C7 CB7 VC7 coarse_slice

* outputs into range-select gates and 60 um of wire
* The output flops are left out, since the search logic reads C directly. Their D and
* CLK pins (1.68 fF and 1.79 fF in the kit's typical Liberty) stay as loads.
CLC1 C1 VSS 11.7f
CLC2 C2 VSS 11.7f
CLC3 C3 VSS 11.7f
CLC4 C4 VSS 11.7f
CLC5 C5 VSS 11.7f
CLC6 C6 VSS 11.7f
CLC7 C7 VSS 11.7f
CLCLK CLK VSS 12.5f
CLCB1 CB1 VSS 10f
CLCB2 CB2 VSS 10f
CLCB3 CB3 VSS 10f
CLCB4 CB4 VSS 10f
CLCB5 CB5 VSS 10f
CLCB6 CB6 VSS 10f
CLCB7 CB7 VSS 10f

* search inputs
* Each comparator has its own input, 0.25 mV a search code about its own references,
* so that every search runs alone. The resistor DAC gives VDD x code / 512.
* The input is centred on the ideal division of the ladder ends at each tap, so a
* threshold is measured against the tap that an unloaded ladder would give. A copy of
* the tap itself would carry the kick of the reference switches onto the input, and a
* filtered copy lagged the tap by several millivolts for four cycles after every change
* between calibration and conversion, which the bisection then read as offset.
* The search logic is released at 20 ns, as in the fine bench: with the clock high at
* the operating point the decoupled taps start settled.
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
BREFP1 RP1 0 V={v(VREFN) + 4/32 * (v(VREFP) - v(VREFN))}
BREFN1 RN1 0 V={v(VREFN) + 28/32 * (v(VREFP) - v(VREFN))}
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
BREFP2 RP2 0 V={v(VREFN) + 8/32 * (v(VREFP) - v(VREFN))}
BREFN2 RN2 0 V={v(VREFN) + 24/32 * (v(VREFP) - v(VREFN))}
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
BREFP3 RP3 0 V={v(VREFN) + 12/32 * (v(VREFP) - v(VREFN))}
BREFN3 RN3 0 V={v(VREFN) + 20/32 * (v(VREFP) - v(VREFN))}
EINP3 INP_SRC3 RP3 SD3 HALF {0.064/vdd}
EINN3 INN_SRC3 RN3 HALF SD3 {0.064/vdd}
RINP3 INP_SRC3 VINP3 500
RINN3 INN_SRC3 VINN3 500
CWINP3 VINP3 VSS 30f
CWINN3 VINN3 VSS 30f
RSD4_0 S4_0 SD4 256k
RSD4_1 S4_1 SD4 128k
RSD4_2 S4_2 SD4 64k
RSD4_3 S4_3 SD4 32k
RSD4_4 S4_4 SD4 16k
RSD4_5 S4_5 SD4 8k
RSD4_6 S4_6 SD4 4k
RSD4_7 S4_7 SD4 2k
RSD4_8 S4_8 SD4 1k
RSD4_G SD4 0 256k
BREFP4 RP4 0 V={v(VREFN) + 16/32 * (v(VREFP) - v(VREFN))}
BREFN4 RN4 0 V={v(VREFN) + 16/32 * (v(VREFP) - v(VREFN))}
EINP4 INP_SRC4 RP4 SD4 HALF {0.064/vdd}
EINN4 INN_SRC4 RN4 HALF SD4 {0.064/vdd}
RINP4 INP_SRC4 VINP4 500
RINN4 INN_SRC4 VINN4 500
CWINP4 VINP4 VSS 30f
CWINN4 VINN4 VSS 30f
RSD5_0 S5_0 SD5 256k
RSD5_1 S5_1 SD5 128k
RSD5_2 S5_2 SD5 64k
RSD5_3 S5_3 SD5 32k
RSD5_4 S5_4 SD5 16k
RSD5_5 S5_5 SD5 8k
RSD5_6 S5_6 SD5 4k
RSD5_7 S5_7 SD5 2k
RSD5_8 S5_8 SD5 1k
RSD5_G SD5 0 256k
BREFP5 RP5 0 V={v(VREFN) + 20/32 * (v(VREFP) - v(VREFN))}
BREFN5 RN5 0 V={v(VREFN) + 12/32 * (v(VREFP) - v(VREFN))}
EINP5 INP_SRC5 RP5 SD5 HALF {0.064/vdd}
EINN5 INN_SRC5 RN5 HALF SD5 {0.064/vdd}
RINP5 INP_SRC5 VINP5 500
RINN5 INN_SRC5 VINN5 500
CWINP5 VINP5 VSS 30f
CWINN5 VINN5 VSS 30f
RSD6_0 S6_0 SD6 256k
RSD6_1 S6_1 SD6 128k
RSD6_2 S6_2 SD6 64k
RSD6_3 S6_3 SD6 32k
RSD6_4 S6_4 SD6 16k
RSD6_5 S6_5 SD6 8k
RSD6_6 S6_6 SD6 4k
RSD6_7 S6_7 SD6 2k
RSD6_8 S6_8 SD6 1k
RSD6_G SD6 0 256k
BREFP6 RP6 0 V={v(VREFN) + 24/32 * (v(VREFP) - v(VREFN))}
BREFN6 RN6 0 V={v(VREFN) + 8/32 * (v(VREFP) - v(VREFN))}
EINP6 INP_SRC6 RP6 SD6 HALF {0.064/vdd}
EINN6 INN_SRC6 RN6 HALF SD6 {0.064/vdd}
RINP6 INP_SRC6 VINP6 500
RINN6 INN_SRC6 VINN6 500
CWINP6 VINP6 VSS 30f
CWINN6 VINN6 VSS 30f
RSD7_0 S7_0 SD7 256k
RSD7_1 S7_1 SD7 128k
RSD7_2 S7_2 SD7 64k
RSD7_3 S7_3 SD7 32k
RSD7_4 S7_4 SD7 16k
RSD7_5 S7_5 SD7 8k
RSD7_6 S7_6 SD7 4k
RSD7_7 S7_7 SD7 2k
RSD7_8 S7_8 SD7 1k
RSD7_G SD7 0 256k
BREFP7 RP7 0 V={v(VREFN) + 28/32 * (v(VREFP) - v(VREFN))}
BREFN7 RN7 0 V={v(VREFN) + 4/32 * (v(VREFP) - v(VREFN))}
EINP7 INP_SRC7 RP7 SD7 HALF {0.064/vdd}
EINN7 INN_SRC7 RN7 HALF SD7 {0.064/vdd}
RINP7 INP_SRC7 VINP7 500
RINN7 INN_SRC7 VINN7 500
CWINP7 VINP7 VSS 30f
CWINN7 VINN7 VSS 30f

* reset of the search logic
VRST RST_SRC 0 PWL(0 0 20n 0 20.05n {vdd})

* bridges into the search logic
ASENSE [CLK RST_SRC C7 C6 C5 C4 C3 C2 C1 VSS VSS VSS VSS VSS VSS VSS]
+ [DCLK DRST D7 D6 D5 D4 D3 D2 D1 E7 E6 E5 E4 E3 E2 E1] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* search logic and sequencer, ports in declaration order and each port MSB first
* The output delay exceeds the largest time step, because Icarus cannot step back when
* ngspice cuts back a step that it has already run past.
ASEQ [DCLK DRST D7 D6 D5 D4 D3 D2 D1 E7 E6 E5 E4 E3 E2 E1]
+ [DCAL DT1_5 DT1_4 DT1_3 DT1_2 DT1_1 DT1_0 DT2_5 DT2_4 DT2_3 DT2_2 DT2_1
+ DT2_0 DT3_5 DT3_4 DT3_3 DT3_2 DT3_1 DT3_0 DT4_5 DT4_4 DT4_3 DT4_2 DT4_1
+ DT4_0 DT5_5 DT5_4 DT5_3 DT5_2 DT5_1 DT5_0 DT6_5 DT6_4 DT6_3 DT6_2 DT6_1
+ DT6_0 DT7_5 DT7_4 DT7_3 DT7_2 DT7_1 DT7_0 DS1_8 DS1_7 DS1_6 DS1_5 DS1_4
+ DS1_3 DS1_2 DS1_1 DS1_0 DS2_8 DS2_7 DS2_6 DS2_5 DS2_4 DS2_3 DS2_2 DS2_1
+ DS2_0 DS3_8 DS3_7 DS3_6 DS3_5 DS3_4 DS3_3 DS3_2 DS3_1 DS3_0 DS4_8 DS4_7
+ DS4_6 DS4_5 DS4_4 DS4_3 DS4_2 DS4_1 DS4_0 DS5_8 DS5_7 DS5_6 DS5_5 DS5_4
+ DS5_3 DS5_2 DS5_1 DS5_0 DS6_8 DS6_7 DS6_6 DS6_5 DS6_4 DS6_3 DS6_2 DS6_1
+ DS6_0 DS7_8 DS7_7 DS7_6 DS7_5 DS7_4 DS7_3 DS7_2 DS7_1 DS7_0 DRHX7 DRHX6
+ DRHX5 DRHX4 DRHX3 DRHX2 DRHX1 DRLX7 DRLX6 DRLX5 DRLX4 DRLX3 DRLX2 DRLX1
+ DDONE DFTX4_2 DFTX4_1 DFTX4_0 DFTX3_5 DFTX3_4 DFTX3_3 DFTX3_2 DFTX3_1 DFTX3_0 DFTX2_5 DFTX2_4
+ DFTX2_3 DFTX2_2 DFTX2_1 DFTX2_0 DFTX1_5 DFTX1_4 DFTX1_3 DFTX1_2 DFTX1_1 DFTX1_0 DFTX7_5 DFTX7_4
+ DFTX7_3 DFTX7_2 DFTX7_1 DFTX7_0 DFTX6_5 DFTX6_4 DFTX6_3 DFTX6_2 DFTX6_1 DFTX6_0 DFTX5_5 DFTX5_4
+ DFTX5_3 DFTX5_2 DFTX5_1 DFTX5_0 DFTX4_5 DFTX4_4 DFTX4_3] search
.model search d_cosim simulation="ivlng" delay=500p
+ sim_args=["$ROOT/build/cosim/vouta_offset_coarse_history.vvp"]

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
ATRIM4 [DT4_0 DT4_1 DT4_2 DT4_3 DT4_4 DT4_5]
+ [LT4_0 LT4_1 LT4_2 LT4_3 LT4_4 LT4_5] drive
RTRIM4_0 LT4_0 TRIM4_0 2k
RTRIM4_1 LT4_1 TRIM4_1 2k
RTRIM4_2 LT4_2 TRIM4_2 2k
RTRIM4_3 LT4_3 TRIM4_3 2k
RTRIM4_4 LT4_4 TRIM4_4 2k
RTRIM4_5 LT4_5 TRIM4_5 2k
ATRIM5 [DT5_0 DT5_1 DT5_2 DT5_3 DT5_4 DT5_5]
+ [LT5_0 LT5_1 LT5_2 LT5_3 LT5_4 LT5_5] drive
RTRIM5_0 LT5_0 TRIM5_0 2k
RTRIM5_1 LT5_1 TRIM5_1 2k
RTRIM5_2 LT5_2 TRIM5_2 2k
RTRIM5_3 LT5_3 TRIM5_3 2k
RTRIM5_4 LT5_4 TRIM5_4 2k
RTRIM5_5 LT5_5 TRIM5_5 2k
ATRIM6 [DT6_0 DT6_1 DT6_2 DT6_3 DT6_4 DT6_5]
+ [LT6_0 LT6_1 LT6_2 LT6_3 LT6_4 LT6_5] drive
RTRIM6_0 LT6_0 TRIM6_0 2k
RTRIM6_1 LT6_1 TRIM6_1 2k
RTRIM6_2 LT6_2 TRIM6_2 2k
RTRIM6_3 LT6_3 TRIM6_3 2k
RTRIM6_4 LT6_4 TRIM6_4 2k
RTRIM6_5 LT6_5 TRIM6_5 2k
ATRIM7 [DT7_0 DT7_1 DT7_2 DT7_3 DT7_4 DT7_5]
+ [LT7_0 LT7_1 LT7_2 LT7_3 LT7_4 LT7_5] drive
RTRIM7_0 LT7_0 TRIM7_0 2k
RTRIM7_1 LT7_1 TRIM7_1 2k
RTRIM7_2 LT7_2 TRIM7_2 2k
RTRIM7_3 LT7_3 TRIM7_3 2k
RTRIM7_4 LT7_4 TRIM7_4 2k
RTRIM7_5 LT7_5 TRIM7_5 2k
ASEARCH [DS1_0 DS1_1 DS1_2 DS1_3 DS1_4 DS1_5 DS1_6 DS1_7 DS1_8 DS2_0 DS2_1 DS2_2
+ DS2_3 DS2_4 DS2_5 DS2_6 DS2_7 DS2_8 DS3_0 DS3_1 DS3_2 DS3_3 DS3_4 DS3_5
+ DS3_6 DS3_7 DS3_8 DS4_0 DS4_1 DS4_2 DS4_3 DS4_4 DS4_5 DS4_6 DS4_7 DS4_8
+ DS5_0 DS5_1 DS5_2 DS5_3 DS5_4 DS5_5 DS5_6 DS5_7 DS5_8 DS6_0 DS6_1 DS6_2
+ DS6_3 DS6_4 DS6_5 DS6_6 DS6_7 DS6_8 DS7_0 DS7_1 DS7_2 DS7_3 DS7_4 DS7_5
+ DS7_6 DS7_7 DS7_8]
+ [S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7 S1_8 S2_0 S2_1 S2_2
+ S2_3 S2_4 S2_5 S2_6 S2_7 S2_8 S3_0 S3_1 S3_2 S3_3 S3_4 S3_5
+ S3_6 S3_7 S3_8 S4_0 S4_1 S4_2 S4_3 S4_4 S4_5 S4_6 S4_7 S4_8
+ S5_0 S5_1 S5_2 S5_3 S5_4 S5_5 S5_6 S5_7 S5_8 S6_0 S6_1 S6_2
+ S6_3 S6_4 S6_5 S6_6 S6_7 S6_8 S7_0 S7_1 S7_2 S7_3 S7_4 S7_5
+ S7_6 S7_7 S7_8] drive
ADONE [DDONE] [DONE] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.option klu
.control
set num_threads=1
save VDD DONE TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3
+ TRIM2_4 TRIM2_5 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM3_5 TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3
+ TRIM4_4 TRIM4_5 TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 TRIM5_5 TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3
+ TRIM6_4 TRIM6_5 TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4 TRIM7_5

* run until the search logic is done
echo running the coarse offset search, at most 118 cycles
stop when v(DONE) > 0.9
tran 20p 1500n 0 250p
let last = length(time) - 1
let supply = v(VDD)[0]
let ended = time[last] * 1e9
echo search ended at $&ended ns

* read every trim node back
foreach m 1 2 3 4 5 6 7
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
.endc

.end
