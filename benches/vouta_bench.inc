* Vouta bench surroundings

* supplies
VDD VDD 0 {vdd}
VDDCK VDDCK 0 {vdd}
VSS VSS 0 0

* ladder ends through the reference buffer's output resistance
VREFP VREFP_SRC 0 1.3
RREFP VREFP_SRC VREFP 20
VREFN VREFN_SRC 0 0.5
RREFN VREFN_SRC VREFN 20

* bias current into the IP
IBIAS VDD IBIAS 10u

* clock, 50 ps edges into a kit clock buffer on its own supply, falling edge samples
* The clock starts high, so the operating point finds every comparator in reset. One that
* starts low asks it to solve ten latches mid-decision, and a poor solution left the
* ladder taps up to 90 mV off at the start.
VCLK CLK_SRC 0 PULSE({vdd} 0 {0.5/fs} 50p 50p {0.5/fs-50p} {1/fs})
XCKBUF CLK_SRC VSS VSS VDDCK VDDCK CLK sky130_fd_sc_hd__clkbuf_4

* input source impedance, 500 ohm a side
RINP VINP_SRC VINP 500
RINN VINN_SRC VINN 500

* quantizer, its leaf cells come from the configuration
.include $ROOT/cells/vouta.spice
XDUT VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK CAL
+ TRIMC1_0 TRIMC1_1 TRIMC1_2 TRIMC1_3 TRIMC1_4 TRIMC1_5 TRIMC2_0 TRIMC2_1 TRIMC2_2 TRIMC2_3 TRIMC2_4 TRIMC2_5 TRIMC3_0 TRIMC3_1 TRIMC3_2 TRIMC3_3 TRIMC3_4 TRIMC3_5 TRIMC4_0 TRIMC4_1 TRIMC4_2 TRIMC4_3 TRIMC4_4 TRIMC4_5 TRIMC5_0 TRIMC5_1 TRIMC5_2 TRIMC5_3 TRIMC5_4 TRIMC5_5 TRIMC6_0 TRIMC6_1 TRIMC6_2 TRIMC6_3 TRIMC6_4 TRIMC6_5 TRIMC7_0 TRIMC7_1 TRIMC7_2 TRIMC7_3 TRIMC7_4 TRIMC7_5
+ TRIMF1_0 TRIMF1_1 TRIMF1_2 TRIMF1_3 TRIMF1_4 TRIMF1_5 TRIMF2_0 TRIMF2_1 TRIMF2_2 TRIMF2_3 TRIMF2_4 TRIMF2_5 TRIMF3_0 TRIMF3_1 TRIMF3_2 TRIMF3_3 TRIMF3_4 TRIMF3_5
+ C1 C2 C3 C4 C5 C6 C7 F1 F2 F3 DONE1 DONE2 vouta

* DONE lines into the next stage, one gate each
CLD1 DONE1 VSS 2f
CLD2 DONE2 VSS 2f

* The output pins go to benches/output_register.inc (kit flops) or benches/pin_loads.inc.
