* Vouta input kickback and sampling edges
.param fs=80e6
.include $ROOT/benches/vouta_bench.inc
.include $ROOT/benches/output_register.inc
.include $ROOT/benches/trim_reset.inc

* input levels
* Cycle 0 settles at zero. Three levels are held for three cycles each, near threshold 4,
* at mid scale and near threshold 28, so the third cycle of each sees the IP's own charge
* with a constant source.
VINP VINP_SRC 0 PWL(
+ 0 0.90000
+ {1/fs} 0.90000 {1/fs+0.2n} 0.59375
+ {4/fs} 0.59375 {4/fs+0.2n} 0.90625
+ {7/fs} 0.90625 {7/fs+0.2n} 1.19375 )
VINN VINN_SRC 0 PWL(
+ 0 0.90000
+ {1/fs} 0.90000 {1/fs+0.2n} 1.20625
+ {4/fs} 1.20625 {4/fs+0.2n} 0.89375
+ {7/fs} 0.89375 {7/fs+0.2n} 0.60625 )

.option klu
.control
set num_threads=1
save v(CLK) v(VINP) v(VINN) v(VINP_SRC) v(VINN_SRC) v(xdut.top) v(xdut.smp) v(xdut.smpi) v(xdut.smpc)
save v(QC1) v(QC2) v(QC3) v(QC4) v(QC5) v(QC6) v(QC7) v(QF1) v(QF2) v(QF3)
* ten cycles and the last capture
tran 10p 130n
wrdata kickback.dat v(CLK) v(VINP) v(VINN) v(VINP_SRC) v(VINN_SRC) v(xdut.top) v(xdut.smp) v(xdut.smpi) v(xdut.smpc) v(QC1) v(QC2) v(QC3) v(QC4) v(QC5) v(QC6) v(QC7) v(QF1) v(QF2) v(QF3)
rusage time elapsed
.endc
.end
