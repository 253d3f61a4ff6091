* Vouta conversion delay bench
.param fs=80e6
.include $ROOT/benches/vouta_bench.inc
.include $ROOT/benches/trim_reset.inc

* input levels
* Cycle 0 settles at zero. Cycles 1 to 6 sit 12.5 mV below or above thresholds 4, 16
* and 28 in an order that makes every conversion change range.
VINP VINP_SRC 0 PWL(
+ 0 0.90000
+ {1/fs} 0.90000 {1/fs+0.2n} 0.59375
+ {2/fs} 0.59375 {2/fs+0.2n} 0.90625
+ {3/fs} 0.90625 {3/fs+0.2n} 1.19375
+ {4/fs} 1.19375 {4/fs+0.2n} 0.60625
+ {5/fs} 0.60625 {5/fs+0.2n} 0.89375
+ {6/fs} 0.89375 {6/fs+0.2n} 1.20625 )
VINN VINN_SRC 0 PWL(
+ 0 0.90000
+ {1/fs} 0.90000 {1/fs+0.2n} 1.20625
+ {2/fs} 1.20625 {2/fs+0.2n} 0.89375
+ {3/fs} 0.89375 {3/fs+0.2n} 0.60625
+ {4/fs} 0.60625 {4/fs+0.2n} 1.19375
+ {5/fs} 1.19375 {5/fs+0.2n} 0.90625
+ {6/fs} 0.90625 {6/fs+0.2n} 0.59375 )

.option klu
.control
set num_threads=1
save v(CLK) v(DONE2) v(QC1) v(QC2) v(QC3) v(QC4) v(QC5) v(QC6) v(QC7) v(QF1) v(QF2) v(QF3)
tran 10p 100n
wrdata delay.dat v(CLK) v(DONE2) v(QC1) v(QC2) v(QC3) v(QC4) v(QC5) v(QC6) v(QC7) v(QF1) v(QF2) v(QF3)
.endc
.end
