* Vouta power by block
.param fs=80e6
.param fin={491/4096*fs}
.include $ROOT/benches/trim_reset.inc

* supplies, one a block
* The top is the quantizer of cells/vouta.spice with each block's VDD pin on its own
* source, made by scripts/split_supplies.py, so the split adds nothing between blocks.
VDD VDD 0 {vdd}
VDD_XCTL VDD_XCTL 0 {vdd}
VDD_XC1 VDD_XC1 0 {vdd}
VDD_XC2 VDD_XC2 0 {vdd}
VDD_XC3 VDD_XC3 0 {vdd}
VDD_XC4 VDD_XC4 0 {vdd}
VDD_XC5 VDD_XC5 0 {vdd}
VDD_XC6 VDD_XC6 0 {vdd}
VDD_XC7 VDD_XC7 0 {vdd}
VDD_XRS VDD_XRS 0 {vdd}
VDD_XF1 VDD_XF1 0 {vdd}
VDD_XF2 VDD_XF2 0 {vdd}
VDD_XF3 VDD_XF3 0 {vdd}
VDD_XHOLD VDD_XHOLD 0 {vdd}
VDD_BIAS VDD_BIAS 0 {vdd}
VDDCK VDDCK 0 {vdd}
VSS VSS 0 0

* ladder ends through the reference buffer's output resistance
VREFP VREFP_SRC 0 1.3
RREFP VREFP_SRC VREFP 20
VREFN VREFN_SRC 0 0.5
RREFN VREFN_SRC VREFN 20

* bias current into the IP
IBIAS VDD_BIAS IBIAS 10u

* clock, 50 ps edges into a kit clock buffer on its own supply, falling edge samples
VCLK CLK_SRC 0 PULSE(0 {vdd} 0 50p 50p {0.5/fs-50p} {1/fs})
XCKBUF CLK_SRC VSS VSS VDDCK VDDCK CLK sky130_fd_sc_hd__clkbuf_4

* full-scale sine near 9.6 MHz through 500 ohm a side, as in the power bench
VINP VINP_SRC 0 SIN(0.9 0.4 {fin} 0)
VINN VINN_SRC 0 SIN(0.9 -0.4 {fin} 0)
RINP VINP_SRC VINP 500
RINN VINN_SRC VINN 500

* quantizer with block supplies
.include $ROOT/build/power/vouta_blocks.spice

* output register, kit flops on CLK
XQC1 CLK C1 VSS VSS VDD VDD QC1 sky130_fd_sc_hd__dfxtp_1
XQC2 CLK C2 VSS VSS VDD VDD QC2 sky130_fd_sc_hd__dfxtp_1
XQC3 CLK C3 VSS VSS VDD VDD QC3 sky130_fd_sc_hd__dfxtp_1
XQC4 CLK C4 VSS VSS VDD VDD QC4 sky130_fd_sc_hd__dfxtp_1
XQC5 CLK C5 VSS VSS VDD VDD QC5 sky130_fd_sc_hd__dfxtp_1
XQC6 CLK C6 VSS VSS VDD VDD QC6 sky130_fd_sc_hd__dfxtp_1
XQC7 CLK C7 VSS VSS VDD VDD QC7 sky130_fd_sc_hd__dfxtp_1
XQF1 CLK F1 VSS VSS VDD VDD QF1 sky130_fd_sc_hd__dfxtp_1
XQF2 CLK F2 VSS VSS VDD VDD QF2 sky130_fd_sc_hd__dfxtp_1
XQF3 CLK F3 VSS VSS VDD VDD QF3 sky130_fd_sc_hd__dfxtp_1

* DONE lines into the next stage, one gate each
CLD1 DONE1 VSS 2f
CLD2 DONE2 VSS 2f

.option klu trtol=1
.control
set num_threads=1
save i(VDD) i(VDD_XCTL) i(VDD_XC1) i(VDD_XC2) i(VDD_XC3) i(VDD_XC4) i(VDD_XC5) i(VDD_XC6) i(VDD_XC7)
save i(VDD_XRS) i(VDD_XF1) i(VDD_XF2) i(VDD_XF3) i(VDD_XHOLD) i(VDD_BIAS) i(VREFP)

* average over the power bench's window
tran 20p 337.5n 0 100p
let supply = @VDD[dc]
meas tran register avg i(VDD) from=25n to=337.5n
meas tran control avg i(VDD_XCTL) from=25n to=337.5n
meas tran coarse1 avg i(VDD_XC1) from=25n to=337.5n
meas tran coarse2 avg i(VDD_XC2) from=25n to=337.5n
meas tran coarse3 avg i(VDD_XC3) from=25n to=337.5n
meas tran coarse4 avg i(VDD_XC4) from=25n to=337.5n
meas tran coarse5 avg i(VDD_XC5) from=25n to=337.5n
meas tran coarse6 avg i(VDD_XC6) from=25n to=337.5n
meas tran coarse7 avg i(VDD_XC7) from=25n to=337.5n
meas tran range avg i(VDD_XRS) from=25n to=337.5n
meas tran fine1 avg i(VDD_XF1) from=25n to=337.5n
meas tran fine2 avg i(VDD_XF2) from=25n to=337.5n
meas tran fine3 avg i(VDD_XF3) from=25n to=337.5n
meas tran hold avg i(VDD_XHOLD) from=25n to=337.5n
meas tran bias avg i(VDD_BIAS) from=25n to=337.5n
meas tran ladder avg i(VREFP) from=25n to=337.5n

* report each block at VDD in microwatts
let coarse = coarse1 + coarse2 + coarse3 + coarse4 + coarse5 + coarse6 + coarse7
let fine = fine1 + fine2 + fine3
let power_ladder_uw = -ladder * supply * 1e6
let power_bias_uw = -bias * supply * 1e6
let power_control_uw = -control * supply * 1e6
let power_coarse_uw = -coarse * supply * 1e6
let power_range_uw = -range * supply * 1e6
let power_fine_uw = -fine * supply * 1e6
let power_hold_uw = -hold * supply * 1e6
let power_register_uw = -register * supply * 1e6
let power_sum_mw = (power_ladder_uw + power_bias_uw + power_control_uw + power_coarse_uw + power_range_uw + power_fine_uw + power_hold_uw + power_register_uw) / 1000
echo "power_ladder_uw = $&power_ladder_uw"
echo "power_bias_uw = $&power_bias_uw"
echo "power_control_uw = $&power_control_uw"
echo "power_coarse_uw = $&power_coarse_uw"
echo "power_range_uw = $&power_range_uw"
echo "power_fine_uw = $&power_fine_uw"
echo "power_hold_uw = $&power_hold_uw"
echo "power_register_uw = $&power_register_uw"
echo "power_sum_mw = $&power_sum_mw"
print coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 fine1 fine2 fine3
rusage time elapsed
.endc
.end
