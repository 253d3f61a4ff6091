* Vouta conversion delay bench
.param fs=80e6
.include $ROOT/benches/vouta_bench.inc
.include $ROOT/benches/pin_loads.inc
.include $ROOT/benches/trim_reset.inc

* input levels
* Cycle 0 settles at zero. Each odd cycle jumps to the far end of full scale (+/-775 mV,
* codes 31 and 0), and the even cycle after it sits 12.5 mV below or above threshold 4,
* 16 or 28 on the other side, so that the references and the bottom plates take the
* longest swing into every measured conversion.
VINP VINP_SRC 0 PWL(
+ 0 0.90000
+ {1/fs} 0.90000 {1/fs+0.2n} 1.28750
+ {2/fs} 1.28750 {2/fs+0.2n} 0.59375
+ {3/fs} 0.59375 {3/fs+0.2n} 0.51250
+ {4/fs} 0.51250 {4/fs+0.2n} 0.90625
+ {5/fs} 0.90625 {5/fs+0.2n} 0.51250
+ {6/fs} 0.51250 {6/fs+0.2n} 1.19375
+ {7/fs} 1.19375 {7/fs+0.2n} 1.28750
+ {8/fs} 1.28750 {8/fs+0.2n} 0.60625
+ {9/fs} 0.60625 {9/fs+0.2n} 1.28750
+ {10/fs} 1.28750 {10/fs+0.2n} 0.89375
+ {11/fs} 0.89375 {11/fs+0.2n} 0.51250
+ {12/fs} 0.51250 {12/fs+0.2n} 1.20625 )
VINN VINN_SRC 0 PWL(
+ 0 0.90000
+ {1/fs} 0.90000 {1/fs+0.2n} 0.51250
+ {2/fs} 0.51250 {2/fs+0.2n} 1.20625
+ {3/fs} 1.20625 {3/fs+0.2n} 1.28750
+ {4/fs} 1.28750 {4/fs+0.2n} 0.89375
+ {5/fs} 0.89375 {5/fs+0.2n} 1.28750
+ {6/fs} 1.28750 {6/fs+0.2n} 0.60625
+ {7/fs} 0.60625 {7/fs+0.2n} 0.51250
+ {8/fs} 0.51250 {8/fs+0.2n} 1.19375
+ {9/fs} 1.19375 {9/fs+0.2n} 0.51250
+ {10/fs} 0.51250 {10/fs+0.2n} 0.90625
+ {11/fs} 0.90625 {11/fs+0.2n} 1.28750
+ {12/fs} 1.28750 {12/fs+0.2n} 0.59375 )

.option klu trtol=1
.control
set num_threads=1
save v(CLK) v(DONE2) v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) v(F1) v(F2) v(F3)
* 13 cycles at 80 MS/s and the last capture
tran 10p 170n 0 100p
wrdata delay.dat v(CLK) v(DONE2) v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) v(F1) v(F2) v(F3)
rusage time elapsed totiter accept rejected
.endc
.end
