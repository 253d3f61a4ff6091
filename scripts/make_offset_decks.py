"""Write the offset decks of both stages: the rows' own, and those of the sweep and the history runs."""

import os

def wrap(first, items, last="", width=12):
    rows = [' '.join(items[k:k + width]) for k in range(0, len(items), width)]
    out = [first + rows[0]] + ["+ " + r for r in rows[1:]]
    out[-1] += last
    return out

HEAD = """* {title}
* Written by scripts/make_offset_decks.py: edit the script and run it again.

* supplies
VDD VDD 0 {{vdd}}
VDDCK VDDCK 0 {{vdd}}
VSS VSS 0 0

* ladder ends through the reference buffer's output resistance
VREFP VREFP_SRC 0 1.3
RREFP VREFP_SRC VREFP 20
VREFN VREFN_SRC 0 0.5
RREFN VREFN_SRC VREFN 20
XLAD VREFP VREFN VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 ladder

* bias current into the IP
IBIAS VDD IBIAS 10u

* clock, 50 ps edges into a kit clock buffer, falling edge samples
* The clock starts high, so the operating point finds every comparator in reset and the
* decoupled taps at their values; the edges after time zero are those of a clock that
* rises at zero.
VCLK CLK_SRC 0 PULSE({{vdd}} 0 6.25n 50p 50p 6.2n 12.5n)
XCKBUF CLK_SRC VSS VSS VDDCK VDDCK CLK sky130_fd_sc_hd__clkbuf_4
"""

def division(k):
    """B-source expression of tap k as the ladder divides the voltage between its pins."""
    return f"v(VREFN) + {k}/32 * (v(VREFP) - v(VREFN))"

def select(taps):
    """B-source expression of the divided tap that the range code on RANGE picks."""
    expression = division(taps[-1])
    for r in range(len(taps) - 2, -1, -1):
        expression = f"v(RANGE) < {r + 0.5} ? {division(taps[r])} : {expression}"
    return expression

def inputs(slots, refs, note):
    out = ["* search inputs",
           "* Each comparator has its own input, 0.25 mV a search code about its own references,",
           "* so that every search runs alone. The resistor DAC gives VDD x code / 512."] + note + [
           "VHALF HALF 0 {vdd/2}"]
    for m in slots:
        refp, refn = refs[m]
        out += [f"RSD{m}_{b} S{m}_{b} SD{m} {256 >> b}k" for b in range(9)]
        out.append(f"RSD{m}_G SD{m} 0 256k")
        if refp.startswith("T"):
            kp, kn = int(refp[1:]), int(refn[1:])
            out += [f"BREFP{m} RP{m} 0 V={{{division(kp)}}}",
                    f"BREFN{m} RN{m} 0 V={{{division(kn)}}}"]
        else:
            out += [f"BREFP{m} RP{m} 0 V={{{select([4 * r + m for r in range(8)])}}}",
                    f"BREFN{m} RN{m} 0 V={{{select([32 - 4 * r - m for r in range(8)])}}}"]
        out += [f"EINP{m} INP_SRC{m} RP{m} SD{m} HALF {{0.064/vdd}}",
                f"EINN{m} INN_SRC{m} RN{m} HALF SD{m} {{0.064/vdd}}",
                f"RINP{m} INP_SRC{m} VINP{m} 500",
                f"RINN{m} INN_SRC{m} VINN{m} 500",
                f"CWINP{m} VINP{m} VSS 30f",
                f"CWINN{m} VINN{m} VSS 30f"]
    return out

def logic(sense, first_stage, slots, build, fine, top=False, release_ns=20):
    out = ["* reset of the search logic",
           f"VRST RST_SRC 0 PWL(0 0 {release_ns}n 0 {release_ns}.05n {{vdd}})",
           "",
           "* bridges into the search logic",
           "ASENSE [" + ' '.join(sense + first_stage) + "]",
           "+ [DCLK DRST D7 D6 D5 D4 D3 D2 D1 E7 E6 E5 E4 E3 E2 E1] sense",
           ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
           ""]
    pins = ["DCAL"]
    for m in range(1, 8):
        pins += [f"DT{m}_{b}" if m in slots else f"DTX{m}_{b}" for b in range(5, -1, -1)]
    for m in range(1, 8):
        pins += [f"DS{m}_{b}" if m in slots else f"DSX{m}_{b}" for b in range(8, -1, -1)]
    pins += [("DRH" if fine else "DRHX") + str(k) for k in range(7, 0, -1)]
    pins += [("DRL" if fine else "DRLX") + str(k) for k in range(7, 0, -1)]
    pins.append("DDONE")
    # first_trim_low (bits 20 to 0) is declared before first_trim_high (bits 41 to 21)
    bits = list(range(20, -1, -1)) + list(range(41, 20, -1))
    pins += [(f"DFT{bit // 6 + 1}_{bit % 6}" if top else f"DFTX{bit // 6 + 1}_{bit % 6}") for bit in bits]
    out += ["* search logic and sequencer, ports in declaration order and each port MSB first",
            "* The output delay exceeds the largest time step, because Icarus cannot step back when",
            "* ngspice cuts back a step that it has already run past.",
            "ASEQ [DCLK DRST D7 D6 D5 D4 D3 D2 D1 E7 E6 E5 E4 E3 E2 E1]"]
    out += wrap("+ [", pins, "] search")
    out += ['.model search d_cosim simulation="ivlng" delay=500p',
            f'+ sim_args=["$ROOT/build/cosim/{build}"]',
            "",
            "* calibration mode, trims and search codes, 50 ps edges through a standard cell's drive resistance",
            "ACAL [DCAL] [CAL_DRV] drive",
            "RCAL CAL_DRV CAL 2k"]
    for m in slots:
        out += [f"ATRIM{m} [" + ' '.join(f"DT{m}_{b}" for b in range(6)) + "]",
                "+ [" + ' '.join(f"LT{m}_{b}" for b in range(6)) + "] drive"]
        out += [f"RTRIM{m}_{b} LT{m}_{b} TRIM{m}_{b} 2k" for b in range(6)]
    out += wrap("ASEARCH [", [f"DS{m}_{b}" for m in slots for b in range(9)], "]")
    out += wrap("+ [", [f"S{m}_{b}" for m in slots for b in range(9)], "] drive")
    out += ["ADONE [DDONE] [DONE] drive"]
    if top:
        out += ["* first-stage trims"]
        for m in range(1, 8):
            out += [f"ATRIMC{m} [" + ' '.join(f"DFT{m}_{b}" for b in range(6)) + "]",
                    "+ [" + ' '.join(f"LTC{m}_{b}" for b in range(6)) + "] drive"]
            out += [f"RTRIMC{m}_{b} LTC{m}_{b} TRIMC{m}_{b} 2k" for b in range(6)]
    elif fine:
        out += ["* Range lines return to zero each cycle, as the first-stage outputs do. They rise",
                "* and clear with the coarse VALIDs, so no range is selected while the first stage",
                "* resets and the fine plates track their inputs, and each plate joins its tap after",
                "* each decision, as in the quantizer.",
                "AVALID [VALID_SRC] [DVALID] sense"]
        out += [f"AGATEH{k} [DRH{k} DVALID] DGH{k} gate" for k in range(1, 8)]
        out += [f"AGATEL{k} [DRL{k} DVALID] DGL{k} gate" for k in range(1, 8)]
        out += [".model gate d_and rise_delay=10p fall_delay=10p",
                "ARANGE [" + ' '.join(f"DGH{k}" for k in range(1, 8)) + "",
                "+ " + ' '.join(f"DGL{k}" for k in range(1, 8)) + "]",
                "+ [" + ' '.join(f"LRH{k}" for k in range(1, 8)),
                "+ " + ' '.join(f"LRL{k}" for k in range(1, 8)) + "] drive"]
        out += [f"RRH{k} LRH{k} RH{k} 2k" for k in range(1, 8)]
        out += [f"RRL{k} LRL{k} RL{k} 2k" for k in range(1, 8)]
    if fine:
        out += ["* range code of the search, which places the inputs",
                "ACODE [" + ' '.join(f"DRH{k}" for k in range(1, 8)) + "]",
                "+ [" + ' '.join(f"RC{k}" for k in range(1, 8)) + "] drive",
                "BRANGE RANGE 0 V={(" + " + ".join(f"v(RC{k})" for k in range(1, 8)) + ") / vdd}"]
    out.append(".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p")
    return out

def control(slots, kind, stop_ns, cycles, usage=False):
    saves = ["VDD", "DONE"] + [f"TRIM{m}_{b}" for m in slots for b in range(6)]
    out = [".option klu", ".control", "set num_threads=1"]
    out += wrap("save ", saves)
    out += ["",
            "* run until the search logic is done",
            f"echo running the {kind} offset search, at most {cycles} cycles",
            "stop when v(DONE) > 0.9",
            f"tran 20p {stop_ns}n 0 250p",
            "let last = length(time) - 1",
            "let supply = v(VDD)[0]",
            "let ended = time[last] * 1e9",
            "echo search ended at $&ended ns",
            "",
            "* read every trim node back",
            "foreach m " + ' '.join(str(m) for m in slots),
            "  let code = 0",
            "  let weight = 1",
            "  foreach i 0 1 2 3 4 5",
            "    let pin = v(TRIM{$m}_{$i})[last]",
            "    if pin > supply / 2",
            "      let code = code + weight",
            "    end",
            "    let weight = 2 * weight",
            "  end",
            "  echo offset_trim_node slot=$m code=$&code",
            "end"]
    if usage:
        out.append("rusage time elapsed totiter accept rejected")
    out += [".endc",
            "",
            ".end"]
    return out

TITLES = {"": "offset bench", "step": "offset and step bench", "history": "offset history bench"}
# stop time (ns) and cycles of each variant: the step search adds 10 cycles, the two
# searches after forced decisions add 28 in place of the residual searches, and the
# top-level fine bench searches its raw offsets at range 4 alone, 18 cycles fewer
STOPS = {"coarse": {"": (1150, 90), "step": (1300, 102), "history": (1500, 118)},
         "fine": {"": (1600, 125), "step": (1750, 137), "history": (1700, 135)},
         "fine_top": {"": (1400, 107)}}

def build(stage, variant):
    return f"vouta_offset_{stage}_{variant}.vvp" if variant else f"vouta_offset_{stage}.vvp"

def coarse(variant=""):
    slots = list(range(1, 8))
    refs = {m: (f"T{4*m}", f"T{32-4*m}") for m in slots}
    refs[4] = ("T16", "T16")
    out = HEAD.format(title="Vouta coarse " + TITLES[variant]).split('\n')
    out += ["* control, the fine VALIDs held low",
            "XCTL VDD VSS CLK CAL IBIAS VC1 VC2 VC3 VC4 VC5 VC6 VC7 VSS VSS VSS DONE1",
            "+ SMP SMPB SMPI SMPIB SMPC SMPCB SMPF SMPFB SMPFC SMPFCB TOP TOPB PHI1 PHI2 DONE1 DONE2 control",
            "",
            "* gates of the three fine slices on the shared clocks",
            "CLSMPF SMPF VSS 22f",
            "CLSMPFB SMPFB VSS 105f",
            "CLSMPFC SMPFC VSS 22f",
            "CLSMPFCB SMPFCB VSS 105f",
            "CLTOP TOP VSS 11f",
            "CLTOPB TOPB VSS 42f",
            "CLPHI2 PHI2 VSS 40f",
            "CLDONE1 DONE1 VSS 2f",
            "CLDONE2 DONE2 VSS 2f",
            "",
            "* coarse comparators, comparator m at threshold 4m"]
    for m in slots:
        rp, rn = refs[m]
        out += [f"XC{m} VDD VSS VINP{m} VINN{m} {rp} {rn} SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS",
                f"+ " + ' '.join(f"TRIM{m}_{b}" for b in range(6)) + f" C{m} CB{m} VC{m} coarse_slice"]
    out += ["", "* outputs into range-select gates and 60 um of wire",
            "* The output flops are left out, since the search logic reads C directly. Their D and",
            "* CLK pins (1.68 fF and 1.79 fF in the kit's typical Liberty) stay as loads."]
    out += [f"CLC{m} C{m} VSS 11.7f" for m in slots]
    out += ["CLCLK CLK VSS 12.5f"]
    out += [f"CLCB{m} CB{m} VSS 10f" for m in slots]
    out += [""] + inputs(slots, refs, [
        "* The input is centred on the ideal division of the ladder ends at each tap, so a",
        "* threshold is measured against the tap that an unloaded ladder would give. A copy of",
        "* the tap itself would carry the kick of the reference switches onto the input, and a",
        "* filtered copy lagged the tap by several millivolts for four cycles after every change",
        "* between calibration and conversion, which the bisection then read as offset.",
        "* The search logic is released at 20 ns, as in the fine bench: with the clock high at",
        "* the operating point the decoupled taps start settled."]) + [""]
    out += logic(["CLK", "RST_SRC"] + [f"C{m}" for m in range(7, 0, -1)], ["VSS"] * 7, slots,
                 build("coarse", variant), False)
    out += [""] + control(slots, "coarse", *STOPS["coarse"][variant])
    return out

def fine(variant="", top=False):
    slots = [1, 2, 3]
    refs = {m: (f"REFP{m}", f"REFN{m}") for m in slots}
    title = "Vouta fine " + ("offset bench in the top level" if top else TITLES[variant])
    out = HEAD.format(title=title).split('\n')
    if top:
        out += ["* control",
                "XCTL VDD VSS CLK CAL IBIAS VC1 VC2 VC3 VC4 VC5 VC6 VC7 VF1 VF2 VF3 RANGED",
                "+ SMP SMPB SMPI SMPIB SMPC SMPCB SMPF SMPFB SMPFC SMPFCB TOP TOPB PHI1 PHI2 DONE1 DONE2 control",
                "",
                "* first stage as in the quantizer, on the input of slot 2",
                "* It shares the clocks, the bias, the ladder and VCM with the fine slices, picks the",
                "* range from slot 2's input and is calibrated with them, so DONE1, PHI2 and the range",
                "* gates move as they do in the quantizer, in calibration and in conversion."]
        taps = {m: (f"T{4*m}", f"T{32-4*m}") for m in range(1, 8)}
        taps[4] = ("T16", "T16")
        for m in range(1, 8):
            rp, rn = taps[m]
            out += [f"XC{m} VDD VSS VINP2 VINN2 {rp} {rn} SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL IBIAS",
                    f"+ " + ' '.join(f"TRIMC{m}_{b}" for b in range(6)) + f" CP{m} CN{m} VC{m} coarse_slice"]
        out += ["",
                "* range select from the first-stage decisions, CAL selects range 4",
                "XRS VDD VSS CAL DONE2 CP1 CP2 CP3 CP4 CP5 CP6 CP7 CN1 CN2 CN3 CN4 CN5 CN6 CN7"]
        outputs = {m: (f"FP{m}", f"FN{m}") for m in slots}
    else:
        out += ["* coarse VALIDs at the end of their 1.45 ns budget, cleared with PHI1",
                "VVALID VALID_SRC 0 PULSE(0 {vdd} 7.7n 50p 50p 5.25n 12.5n)",
                "RVALID VALID_SRC VALIDC 2k",
                "",
                "* control",
                "XCTL VDD VSS CLK CAL IBIAS VALIDC VALIDC VALIDC VALIDC VALIDC VALIDC VALIDC VF1 VF2 VF3 RANGED",
                "+ SMP SMPB SMPI SMPIB SMPC SMPCB SMPF SMPFB SMPFC SMPFCB TOP TOPB PHI1 PHI2 DONE1 DONE2 control",
                "",
                "* gates of the seven coarse slices on the shared clocks",
                "CLSMP SMP VSS 25f",
                "CLSMPB SMPB VSS 75f",
                "CLSMPI SMPI VSS 25f",
                "CLSMPIB SMPIB VSS 75f",
                "CLSMPC SMPC VSS 25f",
                "CLSMPCB SMPCB VSS 75f",
                "CLPHI1 PHI1 VSS 200f",
                "CLDONE1 DONE1 VSS 2f",
                "CLDONE2 DONE2 VSS 2f",
                "",
                "* range lines as the coarse outputs set them, CAL forces range 4",
                "XRS VDD VSS CAL DONE2 RH1 RH2 RH3 RH4 RH5 RH6 RH7 RL1 RL2 RL3 RL4 RL5 RL6 RL7"]
        outputs = {m: (f"F{m}", f"FB{m}") for m in slots}
    out += ["+ T1 T2 T3 T5 T6 T7 T9 T10 T11 T13 T14 T15 T17 T18 T19 T21 T22 T23 T25 T26 T27 T29 T30 T31",
            "+ REFP1 REFP2 REFP3 REFN1 REFN2 REFN3 RANGED range_select",
            "",
            "* fine comparators, top plates biased at VCM"]
    for m in slots:
        outp, outn = outputs[m]
        out += [f"XF{m} VDD VSS VINP{m} VINN{m} REFP{m} REFN{m} T16 TOP TOPB SMPF SMPFB SMPFC SMPFCB",
                f"+ T{16 + m} T{16 - m} PHI2 CAL IBIAS",
                f"+ " + ' '.join(f"TRIM{m}_{b}" for b in range(6)) + f" {outp} {outn} VF{m} fine_slice"]
    if top:
        out += ["",
                "* held outputs, read by the search logic as the user's register reads the pins",
                "XHOLD VDD VSS CLK PHI1 CP1 CP2 CP3 CP4 CP5 CP6 CP7 FP1 FP2 FP3",
                "+ C1 C2 C3 C4 C5 C6 C7 F1 F2 F3 output_hold",
                "",
                "* wiring as in the quantizer, and the pins of kit flops on the outputs"]
        out += [f"CWCP{m} CP{m} VSS 6f" for m in range(1, 8)]
        out += [f"CWCN{m} CN{m} VSS 6f" for m in range(1, 8)]
        out += [f"CWC{m} C{m} VSS 2f" for m in range(1, 8)]
        out += [f"CWF{m} F{m} VSS 2f" for m in slots]
        out += [".include $ROOT/benches/pin_loads.inc"]
    else:
        out += ["", "* outputs into the pins of kit flops",
                "* The flops are left out, as in the coarse bench, since the search logic reads F",
                "* directly. Their D and CLK pins (1.68 fF and 1.79 fF in the kit's typical Liberty)",
                "* stay as loads."]
        out += [f"CLF{m} F{m} VSS 1.68f" for m in slots]
        out += ["CLCLK CLK VSS 5.37f"]
        out += [f"CLFB{m} FB{m} VSS 2f" for m in slots]
    out += [""] + inputs(slots, refs, [
        "* The plates track the input while the first stage resets, so the input follows the",
        "* taps of the range under search, picked by the search logic's static range code. Each",
        "* level is referred to the ladder's division of the voltage between its pins."]) + [""]
    first_stage = [f"C{m}" for m in range(7, 0, -1)] if top else ["VSS"] * 7
    name = "fine_top" if top else "fine"
    out += logic(["CLK", "RST_SRC", "VSS", "VSS", "VSS", "VSS", "F3", "F2", "F1"], first_stage, slots,
                 build(name, variant), True, top)
    out += [""] + control(slots, "fine", *STOPS[name][variant], usage=True)
    return out

def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    decks = [(f"offset_{stage}{'_' + variant if variant else ''}.sp", make(variant))
             for variant in ("", "step", "history") for stage, make in (("coarse", coarse), ("fine", fine))]
    decks.append(("offset_fine_top.sp", fine(top=True)))
    for name, lines in decks:
        path = os.path.join(root, "benches", name)
        print(f"writing {path}")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
