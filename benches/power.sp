* Vouta power bench
.param fs=80e6
.param fin={491/4096*fs}
.include $ROOT/benches/vouta_bench.inc
.include $ROOT/benches/output_register.inc
.include $ROOT/benches/trim_reset.inc

* full-scale sine near 9.6 MHz
* 491 cycles in 4096 samples, as in the model's spectrum, 800 mV peak differential.
VINP VINP_SRC 0 SIN(0.9 0.4 {fin} 0)
VINN VINN_SRC 0 SIN(0.9 -0.4 {fin} 0)

.option klu trtol=1
.control
set num_threads=1
save v(VDD) i(VDD) i(VREFP)

* average over 25 cycles after two cycles of start-up
* 25 samples hold three periods of the input to 0.2 %, so every range is visited.
* IBIAS is fed from VDD, so the supply current already holds the bias current. The
* reference current is counted at VDD.
tran 20p 337.5n 0 100p
meas tran supply_current avg i(VDD) from=25n to=337.5n
meas tran reference_current avg i(VREFP) from=25n to=337.5n
meas tran vsupply avg v(VDD) from=25n to=337.5n
let power = vsupply * (-supply_current - reference_current) * 1000
echo "power_mw = $&power"
.endc
.end
