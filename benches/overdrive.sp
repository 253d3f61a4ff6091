* Vouta delay against input overdrive
.param fs=80e6
.param threshold=16
.param offset_low=0
.param offset_high=0
.include $ROOT/benches/vouta_bench.inc
.include $ROOT/benches/output_register.inc
.include $ROOT/benches/trim_reset.inc

* input levels
* OFFSET_LOW and OFFSET_HIGH are the threshold's distance from its ideal value after a
* jump from the low and the high end, in volts, as the threshold bench prints them.
* FAR holds for cycle 0, LEVEL from cycle 1 on, so every conversion follows a jump from
* the far end of full scale. Both are altered from the control section between runs.
VTHRESHOLD THRESHOLD 0 {threshold}
VAFTERLOW AFTERLOW 0 {offset_low}
VAFTERHIGH AFTERHIGH 0 {offset_high}
VFAR FAR 0 0.775
VLEVEL LEVEL 0 0
VWINDOW WINDOW 0 PWL(0 1 {1/fs} 1 {1/fs+0.2n} 0)
BVINP VINP_SRC 0 V = 0.9 + 0.5*(v(WINDOW)*v(FAR) + (1 - v(WINDOW))*v(LEVEL))
BVINN VINN_SRC 0 V = 0.9 - 0.5*(v(WINDOW)*v(FAR) + (1 - v(WINDOW))*v(LEVEL))

.option klu
.control
set num_threads=1
set numdgt=12
save v(CLK) v(DONE2) v(QC1) v(QC2) v(QC3) v(QC4) v(QC5) v(QC6) v(QC7) v(QF1) v(QF2) v(QF3)

* run length, two cycles and the capture
let fs = 80e6
let threshold = @VTHRESHOLD[dc]
let nominal = (threshold - 16) * 0.05
let stop = 2.3 / fs

* thresholds after each jump
let found = vector(2)
let found[0] = nominal + @VAFTERHIGH[dc]
let found[1] = nominal + @VAFTERLOW[dc]

* run each overdrive from the threshold of its own history
* Levels above the threshold follow a jump from the low end, levels below one from the
* high end, as in the delay bench.
let overdrives = vector(4)
let overdrives[0] = 12.5e-3
let overdrives[1] = 1.25e-3
let overdrives[2] = 125e-6
let overdrives[3] = 12.5e-6
let run = 0
while run < 8
  let index = run % 4
  if run < 4
    let above = 1
    let far = -0.775
    let level = found[1] + overdrives[index]
  else
    let above = 0
    let far = 0.775
    let level = found[0] - overdrives[index]
  end
  alter VFAR dc = far
  alter VLEVEL dc = level
  tran 10p $&stop
  let thresholds = found[1 - above] - nominal
  let od = overdrives[index]
  let sign = 2 * above - 1
  wrdata overdrive_{$&run}.dat v(CLK) v(DONE2) v(QC1) v(QC2) v(QC3) v(QC4) v(QC5) v(QC6) v(QC7) v(QF1) v(QF2) v(QF3)
  echo "run $&run level $&level overdrive $&od side $&sign offset $&thresholds"
  destroy all
  let run = run + 1
end

rusage time elapsed
.endc
.end
