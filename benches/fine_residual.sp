* Vouta whole-quantizer residual bench
* Calibrates the whole quantizer with the sequencer, then bisects each second-stage
* threshold at ranges 4, 0 and 7 on the quantizer's own input and outputs
* (rtl/vouta_residual_top.sv). Run outside CI by make fine_residual.
.param fs=80e6
.include $ROOT/benches/vouta_bench.inc
.include $ROOT/benches/pin_loads.inc

* input, threshold k and search code s from the logic
* Each side sits at its ladder division, VINP at k/32 and VINN at (32 - k)/32 of the
* voltage between the pins above VREFN, so the difference is (k - 16)/16 of it, with
* (s - 256) x 0.25 mV added across the pair. The common mode is the ladder's middle.
BK K 0 V={(v(K_0) + 2*v(K_1) + 4*v(K_2) + 8*v(K_3) + 16*v(K_4)) / vdd}
BS S 0 V={(v(S_0) + 2*v(S_1) + 4*v(S_2) + 8*v(S_3) + 16*v(S_4) + 32*v(S_5)
+ + 64*v(S_6) + 128*v(S_7) + 256*v(S_8)) / vdd}
BVINP VINP_SRC 0 V={v(VREFN) + v(K)/32 * (v(VREFP) - v(VREFN)) + 0.125m * (v(S) - 256)}
BVINN VINN_SRC 0 V={v(VREFN) + (32 - v(K))/32 * (v(VREFP) - v(VREFN)) - 0.125m * (v(S) - 256)}

* reset of the logic
VRST RST_SRC 0 PWL(0 0 20n 0 20.05n {vdd})

* bridges into the logic, the held outputs as the user's register reads them
ASENSE [CLK RST_SRC C7 C6 C5 C4 C3 C2 C1 F3 F2 F1]
+ [DCLK DRST DC7 DC6 DC5 DC4 DC3 DC2 DC1 DF3 DF2 DF1] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer and searches, ports in declaration order and each port MSB first
* The output delay exceeds the largest time step, because Icarus cannot step back when
* ngspice cuts back a step that it has already run past.
ASEQ [DCLK DRST DC7 DC6 DC5 DC4 DC3 DC2 DC1 DF3 DF2 DF1]
+ [DCAL DTC1_5 DTC1_4 DTC1_3 DTC1_2 DTC1_1 DTC1_0 DTC2_5 DTC2_4 DTC2_3 DTC2_2 DTC2_1
+ DTC2_0 DTC3_5 DTC3_4 DTC3_3 DTC3_2 DTC3_1 DTC3_0 DTC4_5 DTC4_4 DTC4_3 DTC4_2 DTC4_1
+ DTC4_0 DTC5_5 DTC5_4 DTC5_3 DTC5_2 DTC5_1 DTC5_0 DTC6_5 DTC6_4 DTC6_3 DTC6_2 DTC6_1
+ DTC6_0 DTC7_5 DTC7_4 DTC7_3 DTC7_2 DTC7_1 DTC7_0 DTF1_5 DTF1_4 DTF1_3 DTF1_2 DTF1_1
+ DTF1_0 DTF2_5 DTF2_4 DTF2_3 DTF2_2 DTF2_1 DTF2_0 DTF3_5 DTF3_4 DTF3_3 DTF3_2 DTF3_1
+ DTF3_0 DS_8 DS_7 DS_6 DS_5 DS_4 DS_3 DS_2 DS_1 DS_0 DK_4 DK_3 DK_2 DK_1 DK_0 DDONE] residual
.model residual d_cosim simulation="ivlng" delay=500p
+ sim_args=["$ROOT/build/cosim/vouta_residual_top.vvp"]

* trims, six bits each through a standard cell's drive resistance
.subckt residual_trim_lane d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5
abit [d0 d1 d2 d3 d4 d5] [b0 b1 b2 b3 b4 b5] drive
rbit0 b0 t0 2k
rbit1 b1 t1 2k
rbit2 b2 t2 2k
rbit3 b3 t3 2k
rbit4 b4 t4 2k
rbit5 b5 t5 2k
.ends
XLANEC1 DTC1_0 DTC1_1 DTC1_2 DTC1_3 DTC1_4 DTC1_5
+ TRIMC1_0 TRIMC1_1 TRIMC1_2 TRIMC1_3 TRIMC1_4 TRIMC1_5 residual_trim_lane
XLANEC2 DTC2_0 DTC2_1 DTC2_2 DTC2_3 DTC2_4 DTC2_5
+ TRIMC2_0 TRIMC2_1 TRIMC2_2 TRIMC2_3 TRIMC2_4 TRIMC2_5 residual_trim_lane
XLANEC3 DTC3_0 DTC3_1 DTC3_2 DTC3_3 DTC3_4 DTC3_5
+ TRIMC3_0 TRIMC3_1 TRIMC3_2 TRIMC3_3 TRIMC3_4 TRIMC3_5 residual_trim_lane
XLANEC4 DTC4_0 DTC4_1 DTC4_2 DTC4_3 DTC4_4 DTC4_5
+ TRIMC4_0 TRIMC4_1 TRIMC4_2 TRIMC4_3 TRIMC4_4 TRIMC4_5 residual_trim_lane
XLANEC5 DTC5_0 DTC5_1 DTC5_2 DTC5_3 DTC5_4 DTC5_5
+ TRIMC5_0 TRIMC5_1 TRIMC5_2 TRIMC5_3 TRIMC5_4 TRIMC5_5 residual_trim_lane
XLANEC6 DTC6_0 DTC6_1 DTC6_2 DTC6_3 DTC6_4 DTC6_5
+ TRIMC6_0 TRIMC6_1 TRIMC6_2 TRIMC6_3 TRIMC6_4 TRIMC6_5 residual_trim_lane
XLANEC7 DTC7_0 DTC7_1 DTC7_2 DTC7_3 DTC7_4 DTC7_5
+ TRIMC7_0 TRIMC7_1 TRIMC7_2 TRIMC7_3 TRIMC7_4 TRIMC7_5 residual_trim_lane
XLANEF1 DTF1_0 DTF1_1 DTF1_2 DTF1_3 DTF1_4 DTF1_5
+ TRIMF1_0 TRIMF1_1 TRIMF1_2 TRIMF1_3 TRIMF1_4 TRIMF1_5 residual_trim_lane
XLANEF2 DTF2_0 DTF2_1 DTF2_2 DTF2_3 DTF2_4 DTF2_5
+ TRIMF2_0 TRIMF2_1 TRIMF2_2 TRIMF2_3 TRIMF2_4 TRIMF2_5 residual_trim_lane
XLANEF3 DTF3_0 DTF3_1 DTF3_2 DTF3_3 DTF3_4 DTF3_5
+ TRIMF3_0 TRIMF3_1 TRIMF3_2 TRIMF3_3 TRIMF3_4 TRIMF3_5 residual_trim_lane

* calibration mode through the same drive, search and threshold codes, end of the searches
ACAL [DCAL] [CAL_DRV] drive
RCAL CAL_DRV CAL 2k
ACODE [DS_0 DS_1 DS_2 DS_3 DS_4 DS_5 DS_6 DS_7 DS_8 DK_0 DK_1 DK_2 DK_3 DK_4]
+ [S_0 S_1 S_2 S_3 S_4 S_5 S_6 S_7 S_8 K_0 K_1 K_2 K_3 K_4] drive
ADONE [DDONE] [DONE] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.option klu trtol=1
.control
set num_threads=1
save VDD DONE K S
+ TRIMF1_0 TRIMF1_1 TRIMF1_2 TRIMF1_3 TRIMF1_4 TRIMF1_5
+ TRIMF2_0 TRIMF2_1 TRIMF2_2 TRIMF2_3 TRIMF2_4 TRIMF2_5
+ TRIMF3_0 TRIMF3_1 TRIMF3_2 TRIMF3_3 TRIMF3_4 TRIMF3_5

* run until the logic is done: 2 + 27 raw + 1 + at most 65 calibration + 1 + 81 residual
* trials, each trial 1 to 3 conversions (DWELL in the logic), so at most 400 cycles
echo running the whole-quantizer residual searches, at most 400 cycles
stop when v(DONE) > 0.9
tran 20p 5000n 0 250p
let last = length(time) - 1
let supply = v(VDD)[0]
let ended = time[last] * 1e9
echo search ended at $&ended ns

* read every second-stage trim node back
foreach m 1 2 3
  let code = 0
  let weight = 1
  foreach i 0 1 2 3 4 5
    let pin = v(TRIMF{$m}_{$i})[last]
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
