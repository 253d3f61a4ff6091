* Vouta output register, kit flops on CLK
* For the benches that read QC1 to QC7 and QF1 to QF3 (power, kickback, overdrive,
* threshold). The row benches read the held pins instead (benches/pin_loads.inc).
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
