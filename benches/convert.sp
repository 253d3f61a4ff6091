* Vouta convert bench
.param fs=80e6
.include $ROOT/benches/vouta_bench.inc
.include $ROOT/benches/pin_loads.inc
.include $ROOT/benches/trim_reset.inc

* input levels
* One level a 12.5 ns cycle, changed at the start of tracking: cycle 0 settles at zero,
* then the low over-range level, the 32 code centres from code 0 up, and the high
* over-range level. Common mode 0.90 V.
VINP VINP_SRC 0 PWL(
+ 0n 0.9000 12.5n 0.9000 12.7n 0.4500 25n 0.4500 25.2n 0.5125 37.5n 0.5125
+ 37.7n 0.5375 50n 0.5375 50.2n 0.5625 62.5n 0.5625 62.7n 0.5875 75n 0.5875
+ 75.2n 0.6125 87.5n 0.6125 87.7n 0.6375 100n 0.6375 100.2n 0.6625 112.5n 0.6625
+ 112.7n 0.6875 125n 0.6875 125.2n 0.7125 137.5n 0.7125 137.7n 0.7375 150n 0.7375
+ 150.2n 0.7625 162.5n 0.7625 162.7n 0.7875 175n 0.7875 175.2n 0.8125 187.5n 0.8125
+ 187.7n 0.8375 200n 0.8375 200.2n 0.8625 212.5n 0.8625 212.7n 0.8875 225n 0.8875
+ 225.2n 0.9125 237.5n 0.9125 237.7n 0.9375 250n 0.9375 250.2n 0.9625 262.5n 0.9625
+ 262.7n 0.9875 275n 0.9875 275.2n 1.0125 287.5n 1.0125 287.7n 1.0375 300n 1.0375
+ 300.2n 1.0625 312.5n 1.0625 312.7n 1.0875 325n 1.0875 325.2n 1.1125 337.5n 1.1125
+ 337.7n 1.1375 350n 1.1375 350.2n 1.1625 362.5n 1.1625 362.7n 1.1875 375n 1.1875
+ 375.2n 1.2125 387.5n 1.2125 387.7n 1.2375 400n 1.2375 400.2n 1.2625 412.5n 1.2625
+ 412.7n 1.2875 425n 1.2875 425.2n 1.3500 )
VINN VINN_SRC 0 PWL(
+ 0n 0.9000 12.5n 0.9000 12.7n 1.3500 25n 1.3500 25.2n 1.2875 37.5n 1.2875
+ 37.7n 1.2625 50n 1.2625 50.2n 1.2375 62.5n 1.2375 62.7n 1.2125 75n 1.2125
+ 75.2n 1.1875 87.5n 1.1875 87.7n 1.1625 100n 1.1625 100.2n 1.1375 112.5n 1.1375
+ 112.7n 1.1125 125n 1.1125 125.2n 1.0875 137.5n 1.0875 137.7n 1.0625 150n 1.0625
+ 150.2n 1.0375 162.5n 1.0375 162.7n 1.0125 175n 1.0125 175.2n 0.9875 187.5n 0.9875
+ 187.7n 0.9625 200n 0.9625 200.2n 0.9375 212.5n 0.9375 212.7n 0.9125 225n 0.9125
+ 225.2n 0.8875 237.5n 0.8875 237.7n 0.8625 250n 0.8625 250.2n 0.8375 262.5n 0.8375
+ 262.7n 0.8125 275n 0.8125 275.2n 0.7875 287.5n 0.7875 287.7n 0.7625 300n 0.7625
+ 300.2n 0.7375 312.5n 0.7375 312.7n 0.7125 325n 0.7125 325.2n 0.6875 337.5n 0.6875
+ 337.7n 0.6625 350n 0.6625 350.2n 0.6375 362.5n 0.6375 362.7n 0.6125 375n 0.6125
+ 375.2n 0.5875 387.5n 0.5875 387.7n 0.5625 400n 0.5625 400.2n 0.5375 412.5n 0.5375
+ 412.7n 0.5125 425n 0.5125 425.2n 0.4500 )

.option klu trtol=1
.control
set num_threads=1
save v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) v(F1) v(F2) v(F3)
tran 20p 445n 0 100p
wrdata convert.dat v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) v(F1) v(F2) v(F3)
.endc
.end
