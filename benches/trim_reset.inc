* Vouta trims held at the reset code

* code 32 on every comparator, each bit through a standard cell's drive resistance
VTRIMHI TRIM_HI 0 {vdd}
VTRIMLO TRIM_LO 0 0
RTRIMC1_0 TRIM_LO TRIMC1_0 2k
RTRIMC1_1 TRIM_LO TRIMC1_1 2k
RTRIMC1_2 TRIM_LO TRIMC1_2 2k
RTRIMC1_3 TRIM_LO TRIMC1_3 2k
RTRIMC1_4 TRIM_LO TRIMC1_4 2k
RTRIMC1_5 TRIM_HI TRIMC1_5 2k
RTRIMC2_0 TRIM_LO TRIMC2_0 2k
RTRIMC2_1 TRIM_LO TRIMC2_1 2k
RTRIMC2_2 TRIM_LO TRIMC2_2 2k
RTRIMC2_3 TRIM_LO TRIMC2_3 2k
RTRIMC2_4 TRIM_LO TRIMC2_4 2k
RTRIMC2_5 TRIM_HI TRIMC2_5 2k
RTRIMC3_0 TRIM_LO TRIMC3_0 2k
RTRIMC3_1 TRIM_LO TRIMC3_1 2k
RTRIMC3_2 TRIM_LO TRIMC3_2 2k
RTRIMC3_3 TRIM_LO TRIMC3_3 2k
RTRIMC3_4 TRIM_LO TRIMC3_4 2k
RTRIMC3_5 TRIM_HI TRIMC3_5 2k
RTRIMC4_0 TRIM_LO TRIMC4_0 2k
RTRIMC4_1 TRIM_LO TRIMC4_1 2k
RTRIMC4_2 TRIM_LO TRIMC4_2 2k
RTRIMC4_3 TRIM_LO TRIMC4_3 2k
RTRIMC4_4 TRIM_LO TRIMC4_4 2k
RTRIMC4_5 TRIM_HI TRIMC4_5 2k
RTRIMC5_0 TRIM_LO TRIMC5_0 2k
RTRIMC5_1 TRIM_LO TRIMC5_1 2k
RTRIMC5_2 TRIM_LO TRIMC5_2 2k
RTRIMC5_3 TRIM_LO TRIMC5_3 2k
RTRIMC5_4 TRIM_LO TRIMC5_4 2k
RTRIMC5_5 TRIM_HI TRIMC5_5 2k
RTRIMC6_0 TRIM_LO TRIMC6_0 2k
RTRIMC6_1 TRIM_LO TRIMC6_1 2k
RTRIMC6_2 TRIM_LO TRIMC6_2 2k
RTRIMC6_3 TRIM_LO TRIMC6_3 2k
RTRIMC6_4 TRIM_LO TRIMC6_4 2k
RTRIMC6_5 TRIM_HI TRIMC6_5 2k
RTRIMC7_0 TRIM_LO TRIMC7_0 2k
RTRIMC7_1 TRIM_LO TRIMC7_1 2k
RTRIMC7_2 TRIM_LO TRIMC7_2 2k
RTRIMC7_3 TRIM_LO TRIMC7_3 2k
RTRIMC7_4 TRIM_LO TRIMC7_4 2k
RTRIMC7_5 TRIM_HI TRIMC7_5 2k
RTRIMF1_0 TRIM_LO TRIMF1_0 2k
RTRIMF1_1 TRIM_LO TRIMF1_1 2k
RTRIMF1_2 TRIM_LO TRIMF1_2 2k
RTRIMF1_3 TRIM_LO TRIMF1_3 2k
RTRIMF1_4 TRIM_LO TRIMF1_4 2k
RTRIMF1_5 TRIM_HI TRIMF1_5 2k
RTRIMF2_0 TRIM_LO TRIMF2_0 2k
RTRIMF2_1 TRIM_LO TRIMF2_1 2k
RTRIMF2_2 TRIM_LO TRIMF2_2 2k
RTRIMF2_3 TRIM_LO TRIMF2_3 2k
RTRIMF2_4 TRIM_LO TRIMF2_4 2k
RTRIMF2_5 TRIM_HI TRIMF2_5 2k
RTRIMF3_0 TRIM_LO TRIMF3_0 2k
RTRIMF3_1 TRIM_LO TRIMF3_1 2k
RTRIMF3_2 TRIM_LO TRIMF3_2 2k
RTRIMF3_3 TRIM_LO TRIMF3_3 2k
RTRIMF3_4 TRIM_LO TRIMF3_4 2k
RTRIMF3_5 TRIM_HI TRIMF3_5 2k

* calibration off
RCAL TRIM_LO CAL 2k
