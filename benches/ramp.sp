* Vouta ramp bench
.param fs=80e6
.param cm_error=0
.include $ROOT/benches/vouta_bench.inc
.include $ROOT/benches/pin_loads.inc
.include $ROOT/benches/ramp_bench.inc

* ramp generator
* RAMP integrates 1 mV/ns from the moment READY rises, so the first conversion after
* calibration samples about -794 mV and every later one 12.5 mV higher, 6.25 mV from
* the nearest threshold.
BRAMPI 0 RAMP I = v(READY) > {0.75*vdd} ? 1u : 0
CRAMP RAMP 0 1p
RRAMP RAMP 0 1T

* differential input about 0.90 V plus cm_error, held at the ends of full scale
BVINP VINP_SRC 0 V = 0.9 + {cm_error} + 0.5*(min(max(v(RAMP), 0), 1.6) - 0.8)
BVINN VINN_SRC 0 V = 0.9 + {cm_error} - 0.5*(min(max(v(RAMP), 0), 1.6) - 0.8)

.option klu
.control
set num_threads=1
save v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) v(F1) v(F2) v(F3)
+ v(RAMP) v(CAL) v(READY) v(ERRORS)
+ v(REPORTEDC1) v(REPORTEDC2) v(REPORTEDC3) v(REPORTEDC4) v(REPORTEDC5) v(REPORTEDC6) v(REPORTEDC7)
+ v(REPORTEDF1) v(REPORTEDF2) v(REPORTEDF3)
+ v(APPLIEDC1) v(APPLIEDC2) v(APPLIEDC3) v(APPLIEDC4) v(APPLIEDC5) v(APPLIEDC6) v(APPLIEDC7)
+ v(APPLIEDF1) v(APPLIEDF2) v(APPLIEDF3)

* Stop 5.5 ns after the capture edge of the 128th sample, because calibration ends when
* every counter has stopped and the ramp starts with READY. The stop time bounds a full
* 64-read calibration. The 250 ps step limit stays below the sequencer's 500 ps output delay.
stop when v(RAMP) > 1.6055
echo running calibration and a 128-sample ramp
tran 20p 2450n 0 250p

set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) v(F1) v(F2) v(F3)
+ v(RAMP) v(CAL) v(READY) v(ERRORS)
+ v(REPORTEDC1) v(REPORTEDC2) v(REPORTEDC3) v(REPORTEDC4) v(REPORTEDC5) v(REPORTEDC6) v(REPORTEDC7)
+ v(REPORTEDF1) v(REPORTEDF2) v(REPORTEDF3)
+ v(APPLIEDC1) v(APPLIEDC2) v(APPLIEDC3) v(APPLIEDC4) v(APPLIEDC5) v(APPLIEDC6) v(APPLIEDC7)
+ v(APPLIEDF1) v(APPLIEDF2) v(APPLIEDF3)
rusage time
.endc
.end
