* Vouta fine offset and step bench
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
CLDONE1 DONE1 VSS 2f
CLDONE2 DONE2 VSS 2f

* range lines as the coarse outputs set them, CAL forces range 4
XRS VDD VSS CAL DONE2 RH1 RH2 RH3 RH4 RH5 RH6 RH7 RL1 RL2 RL3 RL4 RL5 RL6 RL7
+ T1 T2 T3 T5 T6 T7 T9 T10 T11 T13 T14 T15 T17 T18 T19 T21 T22 T23 T25 T26 T27 T29 T30 T31
+ REFP1 REFP2 REFP3 REFN1 REFN2 REFN3 RANGED range_select

* fine comparators, top plates biased at VCM
XF1 VDD VSS VINP1 VINN1 REFP1 REFN1 T16 TOP TOPB SMPF SMPFB SMPFC SMPFCB
+ T17 T15 PHI2 CAL IBIAS
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM1_5 F1 FB1 VF1 fine_slice
XF2 VDD VSS VINP2 VINN2 REFP2 REFN2 T16 TOP TOPB SMPF SMPFB SMPFC SMPFCB
+ T18 T14 PHI2 CAL IBIAS
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM2_5 F2 FB2 VF2 fine_slice
XF3 VDD VSS VINP3 VINN3 REFP3 REFN3 T16 TOP TOPB SMPF SMPFB SMPFC SMPFCB
+ T19 T13 PHI2 CAL IBIAS
+ TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM3_5 F3 FB3 VF3 fine_slice

* outputs into the pins of kit flops
* The flops are left out, as in the coarse bench, since the search logic reads F
* directly. Their D and CLK pins (1.68 fF and 1.79 fF in the kit's typical Liberty)
* stay as loads.
CLF1 F1 VSS 1.68f
CLF2 F2 VSS 1.68f
CLF3 F3 VSS 1.68f
CLCLK CLK VSS 5.37f
CLFB1 FB1 VSS 2f
CLFB2 FB2 VSS 2f
CLFB3 FB3 VSS 2f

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
ASENSE [CLK RST_SRC VSS VSS VSS VSS F3 F2 F1 VSS VSS VSS VSS VSS VSS VSS]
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
+ DDONE DFTX4_2 DFTX4_1 DFTX4_0 DFTX3_5 DFTX3_4 DFTX3_3 DFTX3_2 DFTX3_1 DFTX3_0 DFTX2_5 DFTX2_4
+ DFTX2_3 DFTX2_2 DFTX2_1 DFTX2_0 DFTX1_5 DFTX1_4 DFTX1_3 DFTX1_2 DFTX1_1 DFTX1_0 DFTX7_5 DFTX7_4
+ DFTX7_3 DFTX7_2 DFTX7_1 DFTX7_0 DFTX6_5 DFTX6_4 DFTX6_3 DFTX6_2 DFTX6_1 DFTX6_0 DFTX5_5 DFTX5_4
+ DFTX5_3 DFTX5_2 DFTX5_1 DFTX5_0 DFTX4_5 DFTX4_4 DFTX4_3] search
.model search d_cosim simulation="ivlng" delay=500p
+ sim_args=["$ROOT/build/cosim/vouta_offset_fine_step.vvp"]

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
* Range lines return to zero each cycle, as the first-stage outputs do. They rise
* and clear with the coarse VALIDs, so no range is selected while the first stage
* resets and the fine plates track their inputs, and each plate joins its tap after
* each decision, as in the quantizer.
AVALID [VALID_SRC] [DVALID] sense
AGATEH1 [DRH1 DVALID] DGH1 gate
AGATEH2 [DRH2 DVALID] DGH2 gate
AGATEH3 [DRH3 DVALID] DGH3 gate
AGATEH4 [DRH4 DVALID] DGH4 gate
AGATEH5 [DRH5 DVALID] DGH5 gate
AGATEH6 [DRH6 DVALID] DGH6 gate
AGATEH7 [DRH7 DVALID] DGH7 gate
AGATEL1 [DRL1 DVALID] DGL1 gate
AGATEL2 [DRL2 DVALID] DGL2 gate
AGATEL3 [DRL3 DVALID] DGL3 gate
AGATEL4 [DRL4 DVALID] DGL4 gate
AGATEL5 [DRL5 DVALID] DGL5 gate
AGATEL6 [DRL6 DVALID] DGL6 gate
AGATEL7 [DRL7 DVALID] DGL7 gate
.model gate d_and rise_delay=10p fall_delay=10p
ARANGE [DGH1 DGH2 DGH3 DGH4 DGH5 DGH6 DGH7
+ DGL1 DGL2 DGL3 DGL4 DGL5 DGL6 DGL7]
+ [LRH1 LRH2 LRH3 LRH4 LRH5 LRH6 LRH7
+ LRL1 LRL2 LRL3 LRL4 LRL5 LRL6 LRL7] drive
RRH1 LRH1 RH1 2k
RRH2 LRH2 RH2 2k
RRH3 LRH3 RH3 2k
RRH4 LRH4 RH4 2k
RRH5 LRH5 RH5 2k
RRH6 LRH6 RH6 2k
RRH7 LRH7 RH7 2k
RRL1 LRL1 RL1 2k
RRL2 LRL2 RL2 2k
RRL3 LRL3 RL3 2k
RRL4 LRL4 RL4 2k
RRL5 LRL5 RL5 2k
RRL6 LRL6 RL6 2k
RRL7 LRL7 RL7 2k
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
echo running the fine offset search, at most 137 cycles
stop when v(DONE) > 0.9
tran 20p 1750n 0 250p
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
