* d_cosim plumbing of the calibration sequencer

.param vdd=1.8
.option klu

* Trim lane: six bridged bits through a driver resistance to a gate load
.subckt trim_lane d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 code
abit [d0 d1 d2 d3 d4 d5] [b0 b1 b2 b3 b4 b5] trim_drive
rbit0 b0 t0 2k
rbit1 b1 t1 2k
rbit2 b2 t2 2k
rbit3 b3 t3 2k
rbit4 b4 t4 2k
rbit5 b5 t5 2k
cbit0 t0 0 5f
cbit1 t1 0 5f
cbit2 t2 0 5f
cbit3 t3 0 5f
cbit4 t4 0 5f
cbit5 t5 0 5f
* Read the settled code back from the analog side
bcode code 0 v = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5)) / {vdd}
.ends

* Comparator stand-in: high below its flip code, low from it on
.subckt standin code out flip=32
bdecide d 0 v = {vdd/2} * (1 - tanh(20 * (v(code) - flip + 0.5)))
rout d out 2k
cout out 0 10f
.ends

* Supply and drive
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 50p 50p 6.2n 12.5n)
vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd})
vstart start 0 pwl(0 0 30n 0 30.05n {vdd} 45n {vdd} 45.05n 0)

* Comparator stand-ins
xcmpc1 codec1 c1 standin flip=0
xcmpc2 codec2 c2 standin flip=64
xcmpc3 codec3 c3 standin flip=32
xcmpc4 codec4 c4 standin flip=1
xcmpc5 codec5 c5 standin flip=63
xcmpc6 codec6 c6 standin flip=21
xcmpc7 codec7 c7 standin flip=42
xcmpf1 codef1 f1 standin flip=10
xcmpf2 codef2 f2 standin flip=55
xcmpf3 codef3 f3 standin flip=37

* Bridges into the sequencer
ain [clk rst_n start c7 c6 c5 c4 c3 c2 c1 f3 f2 f1]
+ [dclk drst_n dstart dc7 dc6 dc5 dc4 dc3 dc2 dc1 df3 df2 df1] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Sequencer, ports in declaration order and each port MSB first
aseq [dclk drst_n dstart dc7 dc6 dc5 dc4 dc3 dc2 dc1 df3 df2 df1]
+ [dcal
+ dtc1_5 dtc1_4 dtc1_3 dtc1_2 dtc1_1 dtc1_0
+ dtc2_5 dtc2_4 dtc2_3 dtc2_2 dtc2_1 dtc2_0
+ dtc3_5 dtc3_4 dtc3_3 dtc3_2 dtc3_1 dtc3_0
+ dtc4_5 dtc4_4 dtc4_3 dtc4_2 dtc4_1 dtc4_0
+ dtc5_5 dtc5_4 dtc5_3 dtc5_2 dtc5_1 dtc5_0
+ dtc6_5 dtc6_4 dtc6_3 dtc6_2 dtc6_1 dtc6_0
+ dtc7_5 dtc7_4 dtc7_3 dtc7_2 dtc7_1 dtc7_0
+ dtf1_5 dtf1_4 dtf1_3 dtf1_2 dtf1_1 dtf1_0
+ dtf2_5 dtf2_4 dtf2_3 dtf2_2 dtf2_1 dtf2_0
+ dtf3_5 dtf3_4 dtf3_3 dtf3_2 dtf3_1 dtf3_0
+ dready
+ derr9 derr8 derr7 derr6 derr5 derr4 derr3 derr2 derr1 derr0] sequencer
.model sequencer d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/vouta_cosim_top.vvp"]

* Trim lanes
xlanec1 dtc1_0 dtc1_1 dtc1_2 dtc1_3 dtc1_4 dtc1_5
+ trimc1_0 trimc1_1 trimc1_2 trimc1_3 trimc1_4 trimc1_5 codec1 trim_lane
xlanec2 dtc2_0 dtc2_1 dtc2_2 dtc2_3 dtc2_4 dtc2_5
+ trimc2_0 trimc2_1 trimc2_2 trimc2_3 trimc2_4 trimc2_5 codec2 trim_lane
xlanec3 dtc3_0 dtc3_1 dtc3_2 dtc3_3 dtc3_4 dtc3_5
+ trimc3_0 trimc3_1 trimc3_2 trimc3_3 trimc3_4 trimc3_5 codec3 trim_lane
xlanec4 dtc4_0 dtc4_1 dtc4_2 dtc4_3 dtc4_4 dtc4_5
+ trimc4_0 trimc4_1 trimc4_2 trimc4_3 trimc4_4 trimc4_5 codec4 trim_lane
xlanec5 dtc5_0 dtc5_1 dtc5_2 dtc5_3 dtc5_4 dtc5_5
+ trimc5_0 trimc5_1 trimc5_2 trimc5_3 trimc5_4 trimc5_5 codec5 trim_lane
xlanec6 dtc6_0 dtc6_1 dtc6_2 dtc6_3 dtc6_4 dtc6_5
+ trimc6_0 trimc6_1 trimc6_2 trimc6_3 trimc6_4 trimc6_5 codec6 trim_lane
xlanec7 dtc7_0 dtc7_1 dtc7_2 dtc7_3 dtc7_4 dtc7_5
+ trimc7_0 trimc7_1 trimc7_2 trimc7_3 trimc7_4 trimc7_5 codec7 trim_lane
xlanef1 dtf1_0 dtf1_1 dtf1_2 dtf1_3 dtf1_4 dtf1_5
+ trimf1_0 trimf1_1 trimf1_2 trimf1_3 trimf1_4 trimf1_5 codef1 trim_lane
xlanef2 dtf2_0 dtf2_1 dtf2_2 dtf2_3 dtf2_4 dtf2_5
+ trimf2_0 trimf2_1 trimf2_2 trimf2_3 trimf2_4 trimf2_5 codef2 trim_lane
xlanef3 dtf3_0 dtf3_1 dtf3_2 dtf3_3 dtf3_4 dtf3_5
+ trimf3_0 trimf3_1 trimf3_2 trimf3_3 trimf3_4 trimf3_5 codef3 trim_lane
.model trim_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Status outputs
astatus [dcal dready derr0 derr1 derr2 derr3 derr4 derr5 derr6 derr7 derr8 derr9]
+ [cal ready errc1 errc2 errc3 errc4 errc5 errc6 errc7 errf1 errf2 errf3] trim_drive

.control
set num_threads=1
save cal ready codec1 codec2 codec3 codec4 codec5 codec6 codec7 codef1 codef2 codef3
+ errc1 errc2 errc3 errc4 errc5 errc6 errc7 errf1 errf2 errf3
echo running 900 ns of calibration
tran 10p 900n

* Calibration length
meas tran cal_rise when v(cal)=0.9 rise=1
meas tran cal_fall when v(cal)=0.9 fall=1
meas tran ready_rise when v(ready)=0.9 rise=1
let reads = floor((ready_rise - cal_rise) / 12.5n + 0.5)
echo calibration reads = $&reads expected 64
let failures = 0
if reads <> 64
  let failures = failures + 1
end

* Codes read back from the trim nodes at reset, after 21 reads and at the end
compose moving values 0 21 21 1 21 21 21 10 21 21
compose settled values 0 63 32 1 63 21 42 10 55 37
compose flagged values 1 1 0 0 0 0 0 0 0 0
let index = 0
foreach name c1 c2 c3 c4 c5 c6 c7 f1 f2 f3
  meas tran reset_volts find v(code$name) at=30n
  meas tran moving_volts find v(code$name) at=306n
  meas tran final_volts find v(code$name) at=880n
  meas tran flag_volts find v(err$name) at=880n
  let reset_code = floor(reset_volts + 0.5)
  let moving_code = floor(moving_volts + 0.5)
  let final_code = floor(final_volts + 0.5)
  let flag = floor(flag_volts / 0.9)
  let want_moving = moving[index]
  let want_final = settled[index]
  let want_flag = flagged[index]
  echo comparator $name codes $&reset_code $&moving_code $&final_code error $&flag expected 32 $&want_moving $&want_final error $&want_flag
  if reset_code <> 32 or moving_code <> want_moving or final_code <> want_final or flag <> want_flag
    let failures = failures + 1
  end
  let index = index + 1
end
echo smoke_failures = $&failures
.endc

.end
