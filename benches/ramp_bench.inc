* Vouta sequencer surroundings

* reset, then one START pulse seen by the CLK edge at 12.5 ns
* RST_N falls at 1 ns rather than starting low, because the clock starts high and the
* sequencer's asynchronous reset in Icarus acts on an edge: with neither edge before
* the START, it stayed unknown and calibration never ran.
VRSTN RST_N 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd})
VSTART START 0 PWL(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)

* trim lane, six bridged bits through a standard cell's drive resistance
* REPORTED reads the code on the sequencer's side of the resistors, APPLIED the code at the pins.
.subckt ramp_trim_lane d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 reported applied
abit [d0 d1 d2 d3 d4 d5] [b0 b1 b2 b3 b4 b5] trim_drive
rbit0 b0 t0 2k
rbit1 b1 t1 2k
rbit2 b2 t2 2k
rbit3 b3 t3 2k
rbit4 b4 t4 2k
rbit5 b5 t5 2k
breported reported 0 v = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5)) / {vdd}
bapplied applied 0 v = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5)) / {vdd}
.ends

* comparator outputs and clock into the sequencer
ASENSE [CLK RST_N START C7 C6 C5 C4 C3 C2 C1 F3 F2 F1]
+ [DCLK DRST_N DSTART DC7 DC6 DC5 DC4 DC3 DC2 DC1 DF3 DF2 DF1] seq_sense
.model seq_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer, inputs then outputs in declaration order, each port MSB first
* Its output delay must exceed the deck's largest time step. A shorter one makes d_cosim cut
* back a step that Icarus has already run past, and the run ends in time reversal errors.
ASEQ [DCLK DRST_N DSTART DC7 DC6 DC5 DC4 DC3 DC2 DC1 DF3 DF2 DF1]
+ [DCAL
+ DTC1_5 DTC1_4 DTC1_3 DTC1_2 DTC1_1 DTC1_0
+ DTC2_5 DTC2_4 DTC2_3 DTC2_2 DTC2_1 DTC2_0
+ DTC3_5 DTC3_4 DTC3_3 DTC3_2 DTC3_1 DTC3_0
+ DTC4_5 DTC4_4 DTC4_3 DTC4_2 DTC4_1 DTC4_0
+ DTC5_5 DTC5_4 DTC5_3 DTC5_2 DTC5_1 DTC5_0
+ DTC6_5 DTC6_4 DTC6_3 DTC6_2 DTC6_1 DTC6_0
+ DTC7_5 DTC7_4 DTC7_3 DTC7_2 DTC7_1 DTC7_0
+ DTF1_5 DTF1_4 DTF1_3 DTF1_2 DTF1_1 DTF1_0
+ DTF2_5 DTF2_4 DTF2_3 DTF2_2 DTF2_1 DTF2_0
+ DTF3_5 DTF3_4 DTF3_3 DTF3_2 DTF3_1 DTF3_0
+ DREADY
+ DERR9 DERR8 DERR7 DERR6 DERR5 DERR4 DERR3 DERR2 DERR1 DERR0] sequencer
.model sequencer d_cosim simulation="ivlng" delay=500p
+ sim_args=["$ROOT/build/cosim/vouta_cosim_top.vvp"]

* trims to the quantizer
XLANEC1 DTC1_0 DTC1_1 DTC1_2 DTC1_3 DTC1_4 DTC1_5
+ TRIMC1_0 TRIMC1_1 TRIMC1_2 TRIMC1_3 TRIMC1_4 TRIMC1_5 REPORTEDC1 APPLIEDC1 ramp_trim_lane
XLANEC2 DTC2_0 DTC2_1 DTC2_2 DTC2_3 DTC2_4 DTC2_5
+ TRIMC2_0 TRIMC2_1 TRIMC2_2 TRIMC2_3 TRIMC2_4 TRIMC2_5 REPORTEDC2 APPLIEDC2 ramp_trim_lane
XLANEC3 DTC3_0 DTC3_1 DTC3_2 DTC3_3 DTC3_4 DTC3_5
+ TRIMC3_0 TRIMC3_1 TRIMC3_2 TRIMC3_3 TRIMC3_4 TRIMC3_5 REPORTEDC3 APPLIEDC3 ramp_trim_lane
XLANEC4 DTC4_0 DTC4_1 DTC4_2 DTC4_3 DTC4_4 DTC4_5
+ TRIMC4_0 TRIMC4_1 TRIMC4_2 TRIMC4_3 TRIMC4_4 TRIMC4_5 REPORTEDC4 APPLIEDC4 ramp_trim_lane
XLANEC5 DTC5_0 DTC5_1 DTC5_2 DTC5_3 DTC5_4 DTC5_5
+ TRIMC5_0 TRIMC5_1 TRIMC5_2 TRIMC5_3 TRIMC5_4 TRIMC5_5 REPORTEDC5 APPLIEDC5 ramp_trim_lane
XLANEC6 DTC6_0 DTC6_1 DTC6_2 DTC6_3 DTC6_4 DTC6_5
+ TRIMC6_0 TRIMC6_1 TRIMC6_2 TRIMC6_3 TRIMC6_4 TRIMC6_5 REPORTEDC6 APPLIEDC6 ramp_trim_lane
XLANEC7 DTC7_0 DTC7_1 DTC7_2 DTC7_3 DTC7_4 DTC7_5
+ TRIMC7_0 TRIMC7_1 TRIMC7_2 TRIMC7_3 TRIMC7_4 TRIMC7_5 REPORTEDC7 APPLIEDC7 ramp_trim_lane
XLANEF1 DTF1_0 DTF1_1 DTF1_2 DTF1_3 DTF1_4 DTF1_5
+ TRIMF1_0 TRIMF1_1 TRIMF1_2 TRIMF1_3 TRIMF1_4 TRIMF1_5 REPORTEDF1 APPLIEDF1 ramp_trim_lane
XLANEF2 DTF2_0 DTF2_1 DTF2_2 DTF2_3 DTF2_4 DTF2_5
+ TRIMF2_0 TRIMF2_1 TRIMF2_2 TRIMF2_3 TRIMF2_4 TRIMF2_5 REPORTEDF2 APPLIEDF2 ramp_trim_lane
XLANEF3 DTF3_0 DTF3_1 DTF3_2 DTF3_3 DTF3_4 DTF3_5
+ TRIMF3_0 TRIMF3_1 TRIMF3_2 TRIMF3_3 TRIMF3_4 TRIMF3_5 REPORTEDF3 APPLIEDF3 ramp_trim_lane
.model trim_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* calibration mode through the same drive
ACALDRV [DCAL] [CAL_DRV] trim_drive
RCAL CAL_DRV CAL 2k

* status lines, the error bits packed into one word
ASTATUS [DREADY DERR0 DERR1 DERR2 DERR3 DERR4 DERR5 DERR6 DERR7 DERR8 DERR9]
+ [READY ERR0 ERR1 ERR2 ERR3 ERR4 ERR5 ERR6 ERR7 ERR8 ERR9] trim_drive
BERRORS ERRORS 0 v = (1*v(ERR0) + 2*v(ERR1) + 4*v(ERR2) + 8*v(ERR3) + 16*v(ERR4) + 32*v(ERR5) + 64*v(ERR6) + 128*v(ERR7) + 256*v(ERR8) + 512*v(ERR9)) / {vdd}
