* Vouta conversion delay and memory bench
.param fs=80e6
* The memory cycles 13 to 18 run at 80 MS/s, the specification's rate. At other rates
* the deck stops after cycle 12 unless cycles=19 is given (make memory_100m), which keeps
* the 100 MS/s runs of CI to the delay's own cycles.
.param cycles={fs < 9e7 ? 19 : 13}
.csparam tstop={cycles/fs + 2n}
.include $ROOT/benches/vouta_bench.inc
.include $ROOT/benches/pin_loads.inc
.include $ROOT/benches/trim_reset.inc

* input levels
* Cycle 0 settles at zero. Each odd cycle of 1 to 12 jumps to the far end of full scale
* (+/-775 mV, codes 31 and 0), and the even cycle after it sits 12.5 mV below or above
* threshold 4, 16 or 28 on the other side, so that the references and the bottom plates
* take the longest swing into every measured conversion.
* Cycles 13 to 18 take two of the levels again (12.5 mV below threshold 4 and above 16),
* each after a far jump from its own side and then once more after itself, the steady
* state that calibration also sees.
* The memory is the difference of the held samples between the three.
* Each level arrives 1.5 ns after the sampling edge before it, once the first stage has
* sampled and before it decides, as a continuous input would have moved by then.
VINP VINP_SRC 0 PWL(
+ 0 0.90000
+ {0.5/fs+1.5n} 0.90000 {0.5/fs+1.7n} 1.28750
+ {1.5/fs+1.5n} 1.28750 {1.5/fs+1.7n} 0.59375
+ {2.5/fs+1.5n} 0.59375 {2.5/fs+1.7n} 0.51250
+ {3.5/fs+1.5n} 0.51250 {3.5/fs+1.7n} 0.90625
+ {4.5/fs+1.5n} 0.90625 {4.5/fs+1.7n} 0.51250
+ {5.5/fs+1.5n} 0.51250 {5.5/fs+1.7n} 1.19375
+ {6.5/fs+1.5n} 1.19375 {6.5/fs+1.7n} 1.28750
+ {7.5/fs+1.5n} 1.28750 {7.5/fs+1.7n} 0.60625
+ {8.5/fs+1.5n} 0.60625 {8.5/fs+1.7n} 1.28750
+ {9.5/fs+1.5n} 1.28750 {9.5/fs+1.7n} 0.89375
+ {10.5/fs+1.5n} 0.89375 {10.5/fs+1.7n} 0.51250
+ {11.5/fs+1.5n} 0.51250 {11.5/fs+1.7n} 1.20625
+ {12.5/fs+1.5n} 1.20625 {12.5/fs+1.7n} 0.51250
+ {13.5/fs+1.5n} 0.51250 {13.5/fs+1.7n} 0.59375
+ {14.5/fs+1.5n} 0.59375 {14.5/fs+1.7n} 0.59375
+ {15.5/fs+1.5n} 0.59375 {15.5/fs+1.7n} 1.28750
+ {16.5/fs+1.5n} 1.28750 {16.5/fs+1.7n} 0.90625
+ {17.5/fs+1.5n} 0.90625 {17.5/fs+1.7n} 0.90625 )
VINN VINN_SRC 0 PWL(
+ 0 0.90000
+ {0.5/fs+1.5n} 0.90000 {0.5/fs+1.7n} 0.51250
+ {1.5/fs+1.5n} 0.51250 {1.5/fs+1.7n} 1.20625
+ {2.5/fs+1.5n} 1.20625 {2.5/fs+1.7n} 1.28750
+ {3.5/fs+1.5n} 1.28750 {3.5/fs+1.7n} 0.89375
+ {4.5/fs+1.5n} 0.89375 {4.5/fs+1.7n} 1.28750
+ {5.5/fs+1.5n} 1.28750 {5.5/fs+1.7n} 0.60625
+ {6.5/fs+1.5n} 0.60625 {6.5/fs+1.7n} 0.51250
+ {7.5/fs+1.5n} 0.51250 {7.5/fs+1.7n} 1.19375
+ {8.5/fs+1.5n} 1.19375 {8.5/fs+1.7n} 0.51250
+ {9.5/fs+1.5n} 0.51250 {9.5/fs+1.7n} 0.90625
+ {10.5/fs+1.5n} 0.90625 {10.5/fs+1.7n} 1.28750
+ {11.5/fs+1.5n} 1.28750 {11.5/fs+1.7n} 0.59375
+ {12.5/fs+1.5n} 0.59375 {12.5/fs+1.7n} 1.28750
+ {13.5/fs+1.5n} 1.28750 {13.5/fs+1.7n} 1.20625
+ {14.5/fs+1.5n} 1.20625 {14.5/fs+1.7n} 1.20625
+ {15.5/fs+1.5n} 1.20625 {15.5/fs+1.7n} 0.51250
+ {16.5/fs+1.5n} 0.51250 {16.5/fs+1.7n} 0.89375
+ {17.5/fs+1.5n} 0.89375 {17.5/fs+1.7n} 0.89375 )

.option klu trtol=1
.control
set num_threads=1
* pins and DONE2 for the delay and the codes; PHI1 and the four first-stage holds of
* each comparator for the memory
save v(CLK) v(DONE2) v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) v(F1) v(F2) v(F3)
save v(xdut.phi1) v(xdut.xc1.gip) v(xdut.xc1.gin) v(xdut.xc1.grp) v(xdut.xc1.grn) v(xdut.xc2.gip) v(xdut.xc2.gin) v(xdut.xc2.grp) v(xdut.xc2.grn) v(xdut.xc3.gip) v(xdut.xc3.gin) v(xdut.xc3.grp) v(xdut.xc3.grn) v(xdut.xc4.gip) v(xdut.xc4.gin) v(xdut.xc4.grp) v(xdut.xc4.grn) v(xdut.xc5.gip) v(xdut.xc5.gin) v(xdut.xc5.grp) v(xdut.xc5.grn) v(xdut.xc6.gip) v(xdut.xc6.gin) v(xdut.xc6.grp) v(xdut.xc6.grn) v(xdut.xc7.gip) v(xdut.xc7.gin) v(xdut.xc7.grp) v(xdut.xc7.grn)
tran 10p $&tstop 0 100p
wrdata delay.dat v(CLK) v(DONE2) v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) v(F1) v(F2) v(F3)
wrdata memory.dat v(xdut.phi1) v(xdut.xc1.gip) v(xdut.xc1.gin) v(xdut.xc1.grp) v(xdut.xc1.grn) v(xdut.xc2.gip) v(xdut.xc2.gin) v(xdut.xc2.grp) v(xdut.xc2.grn) v(xdut.xc3.gip) v(xdut.xc3.gin) v(xdut.xc3.grp) v(xdut.xc3.grn) v(xdut.xc4.gip) v(xdut.xc4.gin) v(xdut.xc4.grp) v(xdut.xc4.grn) v(xdut.xc5.gip) v(xdut.xc5.gin) v(xdut.xc5.grp) v(xdut.xc5.grn) v(xdut.xc6.gip) v(xdut.xc6.gin) v(xdut.xc6.grp) v(xdut.xc6.grn) v(xdut.xc7.gip) v(xdut.xc7.gin) v(xdut.xc7.grp) v(xdut.xc7.grn)
rusage time elapsed totiter accept rejected
.endc
.end
