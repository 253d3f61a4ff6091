* fine slice trim characteristic

* supply, bias and VB
vdd vdd 0 {vdd}
ibias vdd nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbias nbias 0 1p
vvb vbsrc 0 0.9
rvb vbsrc vb 2k
cvb vb 0 2p

* input through 500 ohm a side, references from ladder taps
vinp vinpsrc 0 0.9
vinn vinnsrc 0 0.9
rinp vinpsrc vinp 500
rinn vinnsrc vinn 500
vrefp refpsrc 0 0.9
vrefn refnsrc 0 0.9
rrefp refpsrc refp 2k
rrefn refnsrc refn 2k

* clocks, sampling edge at 0.30 ns, latch fired 1.5 ns later
vtop topsrc 0 pwl(0 {vdd} 0.245n {vdd} 0.295n 0)
vtopb topbsrc 0 pwl(0 0 0.245n 0 0.295n {vdd})
vsmp smpsrc 0 pwl(0 {vdd} 0.275n {vdd} 0.325n 0)
vsmpb smpbsrc 0 pwl(0 0 0.275n 0 0.325n {vdd})
vsel selsrc 0 pwl(0 0 0.375n 0 0.425n {vdd})
vselb selbsrc 0 pwl(0 {vdd} 0.375n {vdd} 0.425n 0)
vphi phisrc 0 pwl(0 0 1.775n 0 1.825n {vdd})
rtop topsrc top 2k
rtopb topbsrc topb 2k
rsmp smpsrc smpi 2k
rsmpb smpbsrc smpib 2k
rsel selsrc sel 2k
rselb selbsrc selb 2k
rphi phisrc phi2 2k

* trim code through 2 kohm
vt0 t0src 0 0
vt1 t1src 0 0
vt2 t2src 0 0
vt3 t3src 0 0
vt4 t4src 0 0
vt5 t5src 0 0
rt0 t0src trim0 2k
rt1 t1src trim1 2k
rt2 t2src trim2 2k
rt3 t3src trim3 2k
rt4 t4src trim4 2k
rt5 t5src trim5 2k

* range gates as range 4's in the range-select matrix: the plates, which are the reference
* lines, take the references once the input switches have opened, as in a conversion
xselnp refp sel platep 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselpp refp selb platep vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xselnn refn sel platen 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselpn refn selb platen vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* calibration switches held open, their taps on the references
xdut vdd 0 vinp vinn platep platen vb top topb smpi smpib 0 vdd refp refn phi2 0 nbias
+ trim0 trim1 trim2 trim3 trim4 trim5 outp outn valid fine_slice

* flop gates on the outputs
coutp outp 0 10f
coutn outn 0 10f
cvalid valid 0 5f

.option klu
.control
set num_threads=1
save vdd outp outn valid phi2
op
let level = v(vdd)
set supply = "$&level"
destroy
setplot const
let supply = $supply
echo "supply = $&supply"

* offsets at both sides of every carry, ranges 0, 4 and 7
let codes = vector(16)
let codes[0] = 0
let codes[1] = 7
let codes[2] = 8
let codes[3] = 15
let codes[4] = 16
let codes[5] = 23
let codes[6] = 24
let codes[7] = 31
let codes[8] = 32
let codes[9] = 39
let codes[10] = 40
let codes[11] = 47
let codes[12] = 48
let codes[13] = 55
let codes[14] = 56
let codes[15] = 63
let offset = vector(48)
let runs = 0
let span = 1000
let step_max = 0
let sys_offset = 0
let reversals = 0
let position = 0
foreach threshold 2 18 30
  let vref = ($threshold - 16) * 0.05
  let refp = 0.9 + vref / 2
  let refn = 0.9 - vref / 2
  alter vrefp dc = $&refp
  alter vrefn dc = $&refn
  let index = 0
  while index < 16
    * set the trim bits
    let code = codes[index]
    let bit = 0
    while bit < 6
      let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
      alter vt$&bit dc = $&level
      let bit = bit + 1
    end

    * bisect the input over 256 mV in 10 samples
    * The sign of OUTP - OUTN is read 1.2 ns after PHI2, so a slow decision near the threshold still counts.
    let low = vref - 0.128
    let high = vref + 0.128
    let trial = 0
    while trial < 10
      let vin = (low + high) / 2
      let inp = 0.9 + vin / 2
      let inn = 0.9 - vin / 2
      alter vinp dc = $&inp
      alter vinn dc = $&inn
      tran 10p 3n
      let last = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
      set decided = "$&last"
      destroy
      setplot const
      if $decided > 0
        let high = vin
      else
        let low = vin
      end
      let runs = runs + 1
      let trial = trial + 1
    end
    let result = ((low + high) / 2 - vref) * 1000
    let offset[position] = result
    echo "threshold $threshold code $&code offset_mv $&result"
    let position = position + 1
    let index = index + 1
  end
end

* summary over the ranges
let r = 0
while r < 3
  let first = offset[16 * r]
  let last = offset[16 * r + 15]
  let side = -first
  if last < side
    let side = last
  end
  if side < span
    let span = side
  end
  let carry = 1
  while carry < 15
    let step = abs(offset[16 * r + carry + 1] - offset[16 * r + carry])
    if step > step_max
      let step_max = step
    end
    let carry = carry + 2
  end
  let pair = 0
  while pair < 15
    if offset[16 * r + pair + 1] <= offset[16 * r + pair]
      let reversals = reversals + 1
    end
    let pair = pair + 1
  end
  if abs(offset[16 * r + 8]) > sys_offset
    let sys_offset = abs(offset[16 * r + 8])
  end
  let r = r + 1
end

* decision time at 12.5 mV past the code 32 threshold of range 4
let vref = 0.1
let refp = 0.9 + vref / 2
let refn = 0.9 - vref / 2
alter vrefp dc = $&refp
alter vrefn dc = $&refn
let level = supply
alter vt5 dc = $&level
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
let vin = vref + offset[24] / 1000 + 0.0125
let inp = 0.9 + vin / 2
let inn = 0.9 - vin / 2
alter vinp dc = $&inp
alter vinn dc = $&inn
let half = supply / 2
tran 10p 3n
meas tran decision trig v(phi2) val=$&half rise=1 targ v(valid) val=$&half rise=1
let delay = decision * 1e12
set decision_ps = "$&delay"
destroy
setplot const

echo "samples = $&runs"
echo "span_mv = $&span"
echo "step_max_mv = $&step_max"
echo "sys_offset_mv = $&sys_offset"
echo "decision_ps = $decision_ps"
echo "reversals = $&reversals"
rusage time elapsed totiter accept rejected
.endc
.end
