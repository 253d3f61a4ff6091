* coarse slice trim characteristic

.csparam supply={vdd}

* supply
vdd vdd 0 {vdd}

* sampling edge at 0.50 ns, PHI1 at 0.80 ns, 50 ps edges through 2 kohm
vsmp smpsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vsmpb smpbsrc 0 pwl(0 0 0.5n 0 0.55n {vdd})
vphi phisrc 0 pwl(0 0 0.8n 0 0.85n {vdd})

* trim code through 2 kohm, shared by the three slices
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

* position 1, taps T4 and T28 (threshold -600 mV)
ib1 vdd nbias1 10u
xbias1 nbias1 nbias1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbias1 nbias1 0 2p
vrefp1 refpsrc1 0 0.6
vrefn1 refnsrc1 0 1.2
rrefp1 refpsrc1 refp1 2k
rrefn1 refnsrc1 refn1 2k
vinp1 vinpsrc1 0 0.6
vinn1 vinnsrc1 0 1.2
rinp1 vinpsrc1 vinp1 500
rinn1 vinnsrc1 vinn1 500
rsmp1 smpsrc smp1 2k
rsmpb1 smpbsrc smpb1 2k
rsmpi1 smpsrc smpi1 2k
rsmpib1 smpbsrc smpib1 2k
rsmpc1 smpc1 0 2k
rsmpcb1 smpcb1 vdd 2k
rphi1 phisrc phi1 2k
x1 vdd 0 vinp1 vinn1 refp1 refn1 smp1 smpb1 smpi1 smpib1 smpc1 smpcb1 phi1 0 nbias1
+ trim0 trim1 trim2 trim3 trim4 trim5 outp1 outn1 valid1 coarse_slice
coutp1 outp1 0 10f
coutn1 outn1 0 10f
cvalid1 valid1 0 5f

* position 4, T16 on both references (threshold 0)
ib4 vdd nbias4 10u
xbias4 nbias4 nbias4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbias4 nbias4 0 2p
vrefp4 refpsrc4 0 0.9
vrefn4 refnsrc4 0 0.9
rrefp4 refpsrc4 refp4 2k
rrefn4 refnsrc4 refn4 2k
vinp4 vinpsrc4 0 0.9
vinn4 vinnsrc4 0 0.9
rinp4 vinpsrc4 vinp4 500
rinn4 vinnsrc4 vinn4 500
rsmp4 smpsrc smp4 2k
rsmpb4 smpbsrc smpb4 2k
rsmpi4 smpsrc smpi4 2k
rsmpib4 smpbsrc smpib4 2k
rsmpc4 smpc4 0 2k
rsmpcb4 smpcb4 vdd 2k
rphi4 phisrc phi4 2k
x4 vdd 0 vinp4 vinn4 refp4 refn4 smp4 smpb4 smpi4 smpib4 smpc4 smpcb4 phi4 0 nbias4
+ trim0 trim1 trim2 trim3 trim4 trim5 outp4 outn4 valid4 coarse_slice
coutp4 outp4 0 10f
coutn4 outn4 0 10f
cvalid4 valid4 0 5f

* position 7, taps T28 and T4 (threshold +600 mV)
ib7 vdd nbias7 10u
xbias7 nbias7 nbias7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbias7 nbias7 0 2p
vrefp7 refpsrc7 0 1.2
vrefn7 refnsrc7 0 0.6
rrefp7 refpsrc7 refp7 2k
rrefn7 refnsrc7 refn7 2k
vinp7 vinpsrc7 0 1.2
vinn7 vinnsrc7 0 0.6
rinp7 vinpsrc7 vinp7 500
rinn7 vinnsrc7 vinn7 500
rsmp7 smpsrc smp7 2k
rsmpb7 smpbsrc smpb7 2k
rsmpi7 smpsrc smpi7 2k
rsmpib7 smpbsrc smpib7 2k
rsmpc7 smpc7 0 2k
rsmpcb7 smpcb7 vdd 2k
rphi7 phisrc phi7 2k
x7 vdd 0 vinp7 vinn7 refp7 refn7 smp7 smpb7 smpi7 smpib7 smpc7 smpcb7 phi7 0 nbias7
+ trim0 trim1 trim2 trim3 trim4 trim5 outp7 outn7 valid7 coarse_slice
coutp7 outp7 0 10f
coutn7 outn7 0 10f
cvalid7 valid7 0 5f

.option klu
.control
set num_threads=1
save outp1 outn1 outp4 outn4 outp7 outn7
echo "supply = $&supply"

* offsets at both sides of every carry, positions 1, 4 and 7 searched side by side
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
let threshold1 = -0.6
let threshold4 = 0
let threshold7 = 0.6
let runs = 0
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

  * bisect each input over 256 mV in 10 decisions
  * The sign of OUTP - OUTN is read 1.8 ns after PHI1, so a slow decision near the threshold still counts.
  foreach position 1 4 7
    let low$position = -0.128
    let high$position = 0.128
  end
  let trial = 0
  while trial < 10
    foreach position 1 4 7
      let vin = threshold$position + (low$position + high$position) / 2
      let inp = 0.9 + vin / 2
      let inn = 0.9 - vin / 2
      alter vinp$position dc = $&inp
      alter vinn$position dc = $&inn
    end
    tran 10p 2.6n
    foreach position 1 4 7
      let last = v(outp$position)[length(v(outp$position)) - 1] - v(outn$position)[length(v(outn$position)) - 1]
      let middle = (low$position + high$position) / 2
      if last > 0
        let const.high$position = middle
      else
        let const.low$position = middle
      end
    end
    destroy
    setplot const
    let runs = runs + 1
    let trial = trial + 1
  end

  * store the offsets in mV
  let slot = 0
  foreach position 1 4 7
    let result = (low$position + high$position) * 500
    let offset[slot + index] = result
    echo "position $position code $&code offset_mv $&result"
    let slot = slot + 16
  end
  let index = index + 1
end

* summary over the positions
let span = 1000
let step_max = 0
let sys_offset = 0
let reversals = 0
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

  * carry steps, and the mean unit step inside each eighth of the code range
  let carry = 1
  while carry < 15
    let step = abs(offset[16 * r + carry + 1] - offset[16 * r + carry])
    if step > step_max
      let step_max = step
    end
    let carry = carry + 2
  end
  let eighth = 0
  while eighth < 16
    let step = abs(offset[16 * r + eighth + 1] - offset[16 * r + eighth]) / 7
    if step > step_max
      let step_max = step
    end
    let eighth = eighth + 2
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

echo "samples = $&runs"
echo "span_mv = $&span"
echo "step_max_mv = $&step_max"
echo "sys_offset_mv = $&sys_offset"
echo "reversals = $&reversals"
.endc
.end
