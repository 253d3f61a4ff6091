* Vouta threshold after a far jump
.param fs=80e6
.param threshold=16
.include $ROOT/benches/vouta_bench.inc
.include $ROOT/benches/output_register.inc
.include $ROOT/benches/trim_reset.inc

* input levels
* FAR holds for cycle 0, LEVEL from cycle 1 on, so every conversion follows a jump from
* the far end of full scale. Both are altered from the control section between runs.
VTHRESHOLD THRESHOLD 0 {threshold}
VFAR FAR 0 0.775
VLEVEL LEVEL 0 0
VWINDOW WINDOW 0 PWL(0 1 {1/fs} 1 {1/fs+0.2n} 0)
BVINP VINP_SRC 0 V = 0.9 + 0.5*(v(WINDOW)*v(FAR) + (1 - v(WINDOW))*v(LEVEL))
BVINN VINN_SRC 0 V = 0.9 - 0.5*(v(WINDOW)*v(FAR) + (1 - v(WINDOW))*v(LEVEL))

.option klu
.control
set num_threads=1
set numdgt=12
save v(QC3) v(QC4)

* comparator m decides threshold 4m
let fs = 80e6
let threshold = @VTHRESHOLD[dc]
let nominal = (threshold - 16) * 0.05
let comparator = threshold / 4
let capture = 2.25 / fs
let stop = 2.3 / fs
let supply = @VDD[dc]

* bisect the threshold twice, after a jump from each end
* The threshold moves by about 15 mV with the previous sample at ss, so it is found once
* after each jump. Sixteen halvings of 60 mV leave 0.9 uV, well inside the smallest
* overdrive.
let side = 0
let found = vector(2)
while side < 2
  let far = 0.775 - 1.55 * side
  alter VFAR dc = far
  let low = nominal - 0.03
  let high = nominal + 0.03
  let step = 0
  while step < 16
    let middle = (low + high) / 2
    alter VLEVEL dc = middle
    tran 10p $&stop
    if comparator = 3
      meas tran bit find v(QC3) at=$&capture
    else
      meas tran bit find v(QC4) at=$&capture
    end
    if bit > supply / 2
      let high = middle
    else
      let low = middle
    end
    let offset_uv = (middle - nominal) * 1e6
    echo "bisection far $&far step $&step offset $&offset_uv uV output $&bit"
    destroy all
    let step = step + 1
  end
  let found[side] = (low + high) / 2
  let offset_uv = (found[side] - nominal) * 1e6
  let span_uv = (high - low) * 1e6
  echo "threshold after a jump from $&far: offset $&offset_uv uV, bracket $&span_uv uV"
  let side = side + 1
end

let offset_after_low_uv = (found[1] - nominal) * 1e6
let offset_after_high_uv = (found[0] - nominal) * 1e6
echo "offset_after_low_uv = $&offset_after_low_uv"
echo "offset_after_high_uv = $&offset_after_high_uv"
rusage time elapsed
.endc
.end
