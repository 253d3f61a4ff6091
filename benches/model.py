"""Vouta model bench: block runs at the corner, then the real-number model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from scripts import model_fit as fit
from scripts import model_sim
from scripts import sndr
from scripts import quantizer_codes as qc
from scripts import timing
from benches import delay as delay_bench

ROOT = Path.cwd()
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
TRIALS = 9
SPAN = 0.128

# trim bits through a standard cell's drive resistance
TRIM_SOURCES = "".join(f"vt{b} t{b}src 0 0\nrt{b} t{b}src trim{b} 2k\n" for b in range(6))
SET_BITS = """  let code = codes[index]
  let bit = 0
  while bit < 6
    let level = {vdd} * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
"""


def code_list(codes):
    """Control lines that set the vector of trim codes to search at.

    ngspice makes a one-entry vector a scalar that cannot be indexed, so the vector
    always has two entries at least.
    """
    return f"let codes = vector({max(len(codes), 2)})\n" + "".join(
        f"let codes[{i}] = {code}\n" for i, code in enumerate(codes))


def ngspice(run, name, body):
    """Write a deck on the corner's header and netlist, run it and return its log."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    deck = run / f"{name}.sp"
    deck.write_text(f"* Vouta model bench, {name}\n{header}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n.include {CELLS}\n{body}\n.end\n")
    log = run / f"{name}.log"
    print(f"model: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=run,
                            env=dict(os.environ, ROOT=str(ROOT)))
    text = log.read_text() if log.exists() else ""
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise SystemExit(f"model: {name} failed, see {log}")
    return log


def echoed(log, name):
    """A 'name = number' line of a log."""
    match = re.findall(rf"^{name} = (\S+)", log.read_text(), re.MULTILINE)
    if len(match) != 1:
        raise SystemExit(f"model: {log} holds {len(match)} values of {name}")
    return float(match[0])


def ladder_taps(run):
    """Tap voltages T0 (VREFN) to T32 (VREFP) of the ladder with the bench's drive."""
    names = " ".join(f"t{k}" for k in range(1, 32))
    prints = "".join(f"echo \"tap{k} = $&v(t{k})\"\n" for k in range(1, 32))
    log = ngspice(run, "ladder", f"""vrefp vrefpsrc 0 1.3
rrefp vrefpsrc t32 20
vrefn vrefnsrc 0 0.5
rrefn vrefnsrc t0 20
xladder t32 t0 0 {names} ladder
.control
op
echo "tap0 = $&v(t0)"
{prints}echo "tap32 = $&v(t32)"
.endc""")
    return np.array([echoed(log, f"tap{k}") for k in range(33)])


def coarse_slice_block(position, refp, refn):
    """One first-stage slice of the search deck, biased and loaded as in the trim bench."""
    p = position
    return f"""ib{p} vdd nbias{p} 10u
xbias{p} nbias{p} nbias{p} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbias{p} nbias{p} 0 2p
vrefp{p} refpsrc{p} 0 {refp:.6f}
vrefn{p} refnsrc{p} 0 {refn:.6f}
rrefp{p} refpsrc{p} refp{p} 2k
rrefn{p} refnsrc{p} refn{p} 2k
vinp{p} vinpsrc{p} 0 0.9
vinn{p} vinnsrc{p} 0 0.9
rinp{p} vinpsrc{p} vinp{p} 500
rinn{p} vinnsrc{p} vinn{p} 500
rsmp{p} smpsrc smp{p} 2k
rsmpb{p} smpbsrc smpb{p} 2k
rsmpi{p} smpsrc smpi{p} 2k
rsmpib{p} smpbsrc smpib{p} 2k
rsmpc{p} smpc{p} 0 2k
rsmpcb{p} smpcb{p} vdd 2k
rphi{p} phisrc phi{p} 2k
x{p} vdd 0 vinp{p} vinn{p} refp{p} refn{p} smp{p} smpb{p} smpi{p} smpib{p} smpc{p} smpcb{p} phi{p} 0 nbias{p}
+ trim0 trim1 trim2 trim3 trim4 trim5 outp{p} outn{p} valid{p} coarse_slice
coutp{p} outp{p} 0 10f
coutn{p} outn{p} 0 10f
cvalid{p} valid{p} 0 5f
"""


def search_loop(tag, slots, stop, strobe, data, codes=fit.CODES):
    """Control lines that bisect every slot's input at once at each trim code."""
    # A 100 ps step limit with trtol=1 keeps the decision edges as fine as the 20 ps print
    # step used to, in fewer points. The search reads final levels and interpolated edges only.
    slot_list = " ".join(str(s) for s in slots)
    valids = " ".join(f"v(valid{s})" for s in slots)
    return f"""{code_list(codes)}let index = 0
while index < {len(codes)}
{SET_BITS}
  foreach slot {slot_list}
    let low$slot = -{SPAN}
    let high$slot = {SPAN}
  end
  let trial = 0
  while trial < {TRIALS}
    foreach slot {slot_list}
      let vin = threshold$slot + (low$slot + high$slot) / 2
      let inp = 0.9 + vin / 2
      let inn = 0.9 - vin / 2
      alter vinp$slot dc = $&inp
      alter vinn$slot dc = $&inn
    end
    tran 20p {stop} 0 100p
    wrdata {data} v({strobe}) {valids}
    foreach slot {slot_list}
      let last = v(outp$slot)[length(v(outp$slot)) - 1] - v(outn$slot)[length(v(outn$slot)) - 1]
      let middle = (low$slot + high$slot) / 2
      let vin = threshold$slot + middle
      echo "{tag} $&code $slot $&vin $&last"
      if last > 0
        let const.high$slot = middle
      else
        let const.low$slot = middle
      end
    end
    destroy
    setplot const
    let trial = trial + 1
  end
  let index = index + 1
end
"""


def characterise_coarse(run, taps, vdd):
    """Thresholds of the seven first-stage slices at the eight codes, and their decision times."""
    blocks = "".join(coarse_slice_block(p, taps[4 * p], taps[32 - 4 * p]) for p in range(1, 8))
    thresholds = "".join(f"let threshold{p} = {taps[4 * p] - taps[32 - 4 * p]:.6f}\n" for p in range(1, 8))
    saves = " ".join(f"outp{p} outn{p} valid{p}" for p in range(1, 8))
    (run / "coarse.dat").unlink(missing_ok=True)
    log = ngspice(run, "coarse", f"""vdd vdd 0 {{vdd}}

* sampling edge at 0.50 ns, PHI1 at 0.80 ns
vsmp smpsrc 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.55n 0)
vsmpb smpbsrc 0 pwl(0 0 0.5n 0 0.55n {{vdd}})
vphi phisrc 0 pwl(0 0 0.8n 0 0.85n {{vdd}})
{TRIM_SOURCES}
{blocks}
.option klu trtol=1
.control
set appendwrite
save phi4 {saves}
{thresholds}{search_loop("coarse", range(1, 8), "2.6n", "phi4", "coarse.dat").replace("{vdd}", str(vdd))}
.endc""")
    return search_results(log, run / "coarse.dat", "coarse", range(1, 8), vdd,
                          lambda slot: taps[4 * slot] - taps[32 - 4 * slot])


def fine_slice_block(slot):
    """One second-stage slice of the search deck, clocked as in the trim bench."""
    s = slot
    return f"""ib{s} vdd nbias{s} 10u
xbias{s} nbias{s} nbias{s} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbias{s} nbias{s} 0 1p
vinp{s} vinpsrc{s} 0 0.9
vinn{s} vinnsrc{s} 0 0.9
rinp{s} vinpsrc{s} vinp{s} 500
rinn{s} vinnsrc{s} vinn{s} 500
vrefp{s} refpsrc{s} 0 0.9
vrefn{s} refnsrc{s} 0 0.9
rrefp{s} refpsrc{s} refp{s} 2k
rrefn{s} refnsrc{s} refn{s} 2k
rtop{s} topsrc top{s} 2k
rtopb{s} topbsrc topb{s} 2k
rsmp{s} smpsrc smpi{s} 2k
rsmpb{s} smpbsrc smpib{s} 2k
rsel{s} selsrc sel{s} 2k
rselb{s} selbsrc selb{s} 2k
rphi{s} phisrc phi{s} 2k
xselnp{s} refp{s} sel{s} platep{s} 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselpp{s} refp{s} selb{s} platep{s} vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xselnn{s} refn{s} sel{s} platen{s} 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselpn{s} refn{s} selb{s} platen{s} vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
x{s} vdd 0 vinp{s} vinn{s} platep{s} platen{s} vb top{s} topb{s} smpi{s} smpib{s} 0 vdd refp{s} refn{s} phi{s} 0 nbias{s}
+ trim0 trim1 trim2 trim3 trim4 trim5 outp{s} outn{s} valid{s} fine_slice
coutp{s} outp{s} 0 10f
coutn{s} outn{s} 0 10f
cvalid{s} valid{s} 0 5f
"""


def characterise_fine(run, taps, vdd):
    """Thresholds of the three second-stage slices, and their decision times.

    The whole trim characteristic is taken at range 4, where calibration forces the
    references, and code 32 alone at ranges 0 and 7 for the shift with the range.
    """
    blocks = "".join(fine_slice_block(s) for s in range(1, 4))
    saves = " ".join(f"outp{s} outn{s} valid{s}" for s in range(1, 4))
    (run / "fine.dat").unlink(missing_ok=True)
    plan = ((4, fit.CODES), (0, (32,)), (7, (32,)))
    loops = ""
    for r, codes in plan:
        loops += f"* range {r}\n"
        for s in range(1, 4):
            refp, refn = taps[4 * r + s], taps[32 - 4 * r - s]
            loops += f"alter vrefp{s} dc = {refp:.6f}\nalter vrefn{s} dc = {refn:.6f}\n"
            loops += f"let threshold{s} = {refp - refn:.6f}\n"
        loops += search_loop(f"fine{r}", range(1, 4), "3n", "phi1", "fine.dat", codes).replace("{vdd}", str(vdd))
    log = ngspice(run, "fine", f"""vdd vdd 0 {{vdd}}
vvb vbsrc 0 0.9
rvb vbsrc vb 2k
cvb vb 0 2p

* sampling edge at 0.30 ns, latch fired 1.5 ns later
vtop topsrc 0 pwl(0 {{vdd}} 0.245n {{vdd}} 0.295n 0)
vtopb topbsrc 0 pwl(0 0 0.245n 0 0.295n {{vdd}})
vsmp smpsrc 0 pwl(0 {{vdd}} 0.275n {{vdd}} 0.325n 0)
vsmpb smpbsrc 0 pwl(0 0 0.275n 0 0.325n {{vdd}})
vsel selsrc 0 pwl(0 0 0.375n 0 0.425n {{vdd}})
vselb selbsrc 0 pwl(0 {{vdd}} 0.375n {{vdd}} 0.425n 0)
vphi phisrc 0 pwl(0 0 1.775n 0 1.825n {{vdd}})
{TRIM_SOURCES}
{blocks}
.option klu trtol=1
.control
set appendwrite
save phi1 {saves}
{loops}
.endc""")
    transients = fit.read_blocks(run / "fine.dat", 4)
    results, start = {}, 0
    for r, codes in plan:
        count = len(codes) * TRIALS
        results[r] = search_results(log, None, f"fine{r}", range(1, 4), vdd,
                                    lambda slot: taps[4 * r + slot] - taps[32 - 4 * r - slot],
                                    codes, transients[start:start + count])
        start += count
    if start != len(transients):
        raise SystemExit(f"model: the fine search wrote {len(transients)} transients, expected {start}")
    return results


def search_results(log, data, tag, slots, vdd, ideal, codes=fit.CODES, blocks=None):
    """Offsets at each code (volts, from the tap division) and (overdrive, time) pairs."""
    trials = fit.read_trials(log, tag)
    if len(trials) != len(codes) * TRIALS * len(slots):
        raise SystemExit(f"model: {tag} search gave {len(trials)} decisions")
    found = fit.thresholds(trials)
    offsets = np.array([[found[(code, slot)] - ideal(slot) for code in codes] for slot in slots])
    if blocks is None:
        blocks = fit.read_blocks(data, 1 + len(slots))
    if len(blocks) != len(codes) * TRIALS:
        raise SystemExit(f"model: {tag} wrote {len(blocks)} transients")
    times = fit.decision_times(blocks, 0, range(1, 1 + len(slots)), vdd / 2)
    overdrive, delay = [], []
    for n, (code, slot, vin, _) in enumerate(trials):
        column = list(slots).index(slot)
        overdrive.append(vin - found[(code, slot)])
        delay.append(times[n // len(slots), column])
    return offsets, np.array(overdrive), np.array(delay)


def sampled_noise(run, vdd, temp):
    """Sampled noise of the hold capacitors from .noise on the tracking networks.

    The first stage holds four capacitors and the second stage two top plates in each
    decision, each with its own kT/C. The comparators' own devices are left out: a
    StrongARM has no small-signal operating point in its decision.
    """
    log = ngspice(run, "noise", f"""vdd vdd 0 {{vdd}}
vsmp smp 0 {{vdd}}
vsmpb smpb 0 0
vphi phi 0 0
vtop top 0 {{vdd}}
vtopb topb 0 0
vinp vinpsrc 0 dc 0.9 ac 1
rinp vinpsrc vinp 500
vinn vinn 0 0.9
vref ref 0 0.9
vvb vbsrc 0 0.9
rvb vbsrc vb 2k
ibc vdd nbiasc 10u
xbiasc nbiasc nbiasc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibf vdd nbiasf 10u
xbiasf nbiasf nbiasf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc vdd 0 vinp vinn ref ref smp smpb smp smpb 0 vdd phi 0 nbiasc 0 0 0 0 0 vdd coutp coutn cvalid coarse_slice
xf vdd 0 vinp vinn fplatep fplaten vb top topb smp smpb 0 vdd ref ref phi 0 nbiasf 0 0 0 0 0 vdd foutp foutn fvalid fine_slice
.control
noise v(xc.gip) vinp dec 20 1k 200g
setplot noise2
echo "coarse_node_noise = $&onoise_total"
noise v(xf.gp) vinp dec 20 1k 200g
setplot noise4
echo "fine_node_noise = $&onoise_total"
.endc""")
    coarse_node = echoed(log, "coarse_node_noise")
    fine_node = echoed(log, "fine_node_noise")
    kelvin = temp + 273.15
    print(f"model: sampled noise {coarse_node * 1e3:.3f} mV rms on a first-stage hold capacitor, "
          f"{fine_node * 1e3:.3f} mV on a second-stage top plate ({kelvin:.0f} K)")
    return 2.0 * coarse_node, np.sqrt(2.0) * fine_node


DELAY_SAVES = ("v(CLK) v(DONE1) v(DONE2) v(xdut.PHI1) v(xdut.PHI2) "
               + " ".join(f"v(xdut.VC{i})" for i in range(1, 8)) + " "
               + " ".join(f"v(xdut.VF{j})" for j in range(1, 4)) + " "
               + " ".join(f"v(C{i})" for i in range(1, 8)) + " "
               + " ".join(f"v(F{j})" for j in range(1, 4)))
DELAY_COLUMNS = len(DELAY_SAVES.split())


def transistor_delay(run):
    """The delay bench's deck on this corner's netlists, with the stage edges saved."""
    deck = (ROOT / "benches/delay.sp").read_text()
    deck = deck.replace("$ROOT", str(ROOT))
    body = deck.split("\n", 1)[1].split(".control")[0]
    body = body.replace(".param fs=80e6", "")
    log = ngspice(run, "delay", f""".param fs=80e6
{body}.control
save {DELAY_SAVES}
tran 10p 170n 0 100p
wrdata delay.dat {DELAY_SAVES}
.endc""")
    return log


def stage_delays(run, vdd, fs):
    """Stage delays from the far conversions, and the near conversions' delays and codes."""
    time, values = qc.read_wrdata(run / "delay.dat", DELAY_COLUMNS)
    clock, done1, done2, phi1, phi2 = (values[:, n] for n in range(5))
    valid_coarse, valid_fine = values[:, 5:12], values[:, 12:15]
    period = 1.0 / fs
    half = vdd / 2

    def first(wave, after, rising=True):
        edges = timing.crossings(time, wave, half, rising)
        edges = edges[edges > after]
        if edges.size == 0 or edges[0] > after + period:
            return np.inf
        return edges[0]

    falls = timing.crossings(time, clock, half, rising=False)
    falls = falls[(falls > period) & (falls < 13 * period)]
    if falls.size != 12:
        raise SystemExit(f"model: expected 12 sampling edges, found {falls.size}")
    rows = []
    for edge in falls:
        strobe = first(phi1, edge)
        coarse = max(first(valid_coarse[:, i], strobe) for i in range(7))
        d1 = first(done1, edge)
        strobe2 = first(phi2, d1)
        fine = max(first(valid_fine[:, j], strobe2) for j in range(3))
        d2 = first(done2, edge)
        capture = first(clock, edge)
        reset = first(done2, capture, rising=False)
        rows.append((edge, strobe, coarse, d1, strobe2, fine, d2, capture, reset))
    rows = np.array(rows)
    far = rows[0::2]
    if not np.all(np.isfinite(far)):
        raise SystemExit("model: a far conversion of the delay deck did not finish")
    stages = {
        "SAMPLE_TO_PHI1": np.mean(far[:, 1] - far[:, 0]),
        "DONE1_DELAY": np.mean(far[:, 3] - far[:, 2]),
        "PHI2_DELAY": np.mean(far[:, 4] - far[:, 3]),
        "DONE2_DELAY": np.mean(far[:, 6] - far[:, 5]),
        "RESET_DELAY": np.mean(rows[:, 8] - rows[:, 7]),
    }
    codes = qc.pin_codes(time, values[:, 15:], qc.capture_edges(1, 12, fs), vdd)
    return stages, rows[:, 6] - rows[:, 0], codes


def fine_table(fine):
    """Second-stage offsets at ranges 0, 4 and 7, each slice by eight codes.

    Ranges 0 and 7 were searched at code 32 alone, so their tables are the range-4
    characteristic moved by the difference at that code.
    """
    full = fine[4][0]
    table = np.zeros((3, 3, 8))
    for index, r in enumerate((0, 4, 7)):
        shift = 0.0 if r == 4 else fine[r][0][:, 0] - full[:, fit.CODES.index(32)]
        table[:, index, :] = full + np.reshape(shift, (-1, 1))
    return table


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    fs = 80e6
    (run / ".spiceinit").write_text(SPICEINIT)
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER')}, mismatch seed {seed or 'none'}")

    # block runs at this corner and sample
    taps = ladder_taps(run)
    coarse_offsets, coarse_od, coarse_time = characterise_coarse(run, taps, vdd)
    fine = characterise_fine(run, taps, vdd)
    coarse_noise, fine_noise = sampled_noise(run, vdd, temp)
    transistor_delay(run)
    stages, transistor, transistor_codes = stage_delays(run, vdd, fs)

    # decision-time laws of both stages
    coarse_t0, coarse_tau = fit.fit_regeneration(coarse_od, coarse_time)
    fine_od = np.concatenate([fine[r][1] for r in fine])
    fine_time = np.concatenate([fine[r][2] for r in fine])
    fine_t0, fine_tau = fit.fit_regeneration(fine_od, fine_time)

    params = {
        "taps": list(taps),
        "coarse_offset": coarse_offsets.tolist(),
        "fine_offset": fine_table(fine).tolist(),
        "coarse_noise": coarse_noise,
        "fine_noise": fine_noise,
        "seed": 1 + seed,
        "timing": dict(stages, COARSE_T0=coarse_t0, COARSE_TAU=coarse_tau,
                       FINE_T0=fine_t0, FINE_TAU=fine_tau),
    }
    print("model: taps (V)", " ".join(f"{t:.5f}" for t in taps))
    for i, row in enumerate(coarse_offsets, 1):
        print(f"model: C{i} offset at codes {list(fit.CODES)} (mV)", " ".join(f"{v * 1e3:.2f}" for v in row))
    for index, r in enumerate((0, 4, 7)):
        for j in range(3):
            print(f"model: F{j + 1} range {r} offset (mV)",
                  " ".join(f"{v * 1e3:.2f}" for v in params["fine_offset"][j][index]))
    for name, value in params["timing"].items():
        print(f"model: {name} {value * 1e9:.4f} ns")
    print(f"model: noise estimate {coarse_noise * 1e3:.3f} mV rms first stage, "
          f"{fine_noise * 1e3:.3f} mV second stage (sampled kT/C only)")

    # model with the sequencer: calibration, then the sine
    binary = model_sim.build(str(run / "model"), params)
    output = model_sim.run(binary, "+codes=codes.txt")
    trims, ready, error = model_sim.trims(output)
    print(f"model: calibration READY {ready} ERROR {error}, trims", trims)
    if ready != 1:
        raise SystemExit("model: calibration did not finish")
    figure = sndr.sndr_db(sndr.to_volts(sndr.read_codes(run / "model" / "codes.txt")))

    # model against the transistors on the delay deck's conversions
    rows = model_sim.conversions(model_sim.run(binary, "+delay"))
    if len(rows) != 12:
        raise SystemExit(f"model: the delay run gave {len(rows)} conversions")
    model_delay = np.array([row[3] for row in rows]) * 1e-9
    model_codes = np.array([row[2] for row in rows])
    near = np.arange(1, 12, 2)
    print("conversion  transistor code, delay (ns)   model code, delay (ns)")
    for n in range(12):
        print(f"{n + 1:10d}  {transistor_codes[n]:4d} {transistor[n] * 1e9:8.4f}"
              f"            {model_codes[n]:4d} {model_delay[n] * 1e9:8.4f}"
              + ("  near" if n in near else ""))
    print(f"sndr_db = {figure:.3f}")

    # The delay row holds no mismatch: at a sample, the near levels 12.5 mV from a
    # threshold can fall on the other side of the uncalibrated offsets.
    want = qc.ideal_code(delay_bench.input_levels())[near]
    right = np.all(transistor_codes[near] == want) and np.all(model_codes[near] == want)
    finite = np.all(np.isfinite(transistor[near])) and np.all(np.isfinite(model_delay[near]))
    if not (right and finite):
        if seed:
            print("model: a near conversion differs in code at this mismatch sample, so no delay error is given")
            return
        raise SystemExit("model: a near conversion of the delay deck gave a wrong code or no DONE2")
    error_pct = np.max(np.abs(model_delay[near] - transistor[near]) / transistor[near]) * 100
    print(f"delay_error_pct = {error_pct:.3f}")


if __name__ == "__main__":
    main()
