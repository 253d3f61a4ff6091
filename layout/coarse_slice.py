# Coarse comparator slice layout

import math
import os

import klayout.db as db

# device sizes: name, width (um), length (um), fingers
DEVICES = """
XMNIP 1 0.15 1
XMPIP 1.5 0.35 1
XMNIN 1 0.15 1
XMPIN 1.5 0.35 1
XMNCP 1 0.15 1
XMPCP 1.5 0.35 1
XMNCN 1 0.15 1
XMPCN 1.5 0.35 1
XMNRP 1 0.15 1
XMPRP 1.5 0.35 1
XMNRN 1 0.15 1
XMPRN 1.5 0.35 1
XMNDP 1 0.15 1
XMPDP 1.5 0.35 1
XMNDN 1 0.15 1
XMPDN 1.5 0.35 1
XMIP 8 0.225 4
XMRP 8 0.225 4
XMIN 8 0.225 4
XMRN 8 0.225 4
DUMMY 2 0.225 1
XMT1 20 1 4
XMT2 20 1 4
XMS1 6 0.15 1
XMS2 6 0.15 1
XMLA 1 0.15 1
XMLB 1 0.15 1
XMKA 1 0.15 1
XMKB 1 0.15 1
XMRA 0.5 0.15 1
XMRB 0.5 0.15 1
XMXA 0.5 0.15 1
XMXB 0.5 0.15 1
XMOPN 0.65 0.15 1
XMOPP 1.3 0.15 1
XMONN 0.65 0.15 1
XMONP 1.3 0.15 1
XMVN1 0.84 0.15 1
XMVN2 0.84 0.15 1
XMVP1 0.65 0.15 1
XMVP2 0.65 0.15 1
XMEN0 0.42 0.15 1
XMEP0 0.84 0.15 1
XMDN0 0.42 0.15 1
XMDP0 0.84 0.15 1
XMEN1 0.42 0.15 1
XMEP1 0.84 0.15 1
XMDN1 0.42 0.15 1
XMDP1 0.84 0.15 1
XMEN2 0.42 0.15 1
XMEP2 0.84 0.15 1
XMDN2 0.42 0.15 1
XMDP2 0.84 0.15 1
XMEN3 0.84 0.15 1
XMEP3 1.68 0.15 1
XMDN3 0.84 0.15 1
XMDP3 1.68 0.15 1
XMEN4 1.68 0.15 1
XMEP4 3.36 0.15 2
XMDN4 1.68 0.15 1
XMDP4 3.36 0.15 2
XMEN5 3.36 0.15 2
XMEP5 6.72 0.15 4
XMDN5 3.36 0.15 2
XMDP5 6.72 0.15 4
XMEH 0.42 0.15 1
XMEPH 0.84 0.15 1
XMTA0 0.52 0.16 1
XMTB0 0.52 0.16 1
XMTA1 1.005 0.16 1
XMTB1 1.005 0.16 1
XMTA2 1.975 0.16 1
XMTB2 1.975 0.16 1
XMTA3 3.915 0.16 1
XMTB3 3.915 0.16 1
XMTA4 7.795 0.16 2
XMTB4 7.795 0.16 2
XMTA5 15.555 0.16 4
XMTB5 15.555 0.16 4
XMTAH 0.52 0.16 1
XMTBH 0.52 0.16 1
XCIP 5 5 1
XCIN 5 5 1
XCRP 5 5 1
XCRN 5 5 1
"""

SIZE = {}
for line in DEVICES.split("\n"):
    if line.strip():
        name, width, length, fingers = line.split()
        SIZE[name] = (float(width), float(length), int(fingers))

LVT = {"XMIP", "XMRP", "XMIN", "XMRN", "DUMMY"} | {
    f"XM{kind}{role}{side}" for kind in "NP" for role in "ICRD" for side in "PN"}

# GDS layers
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
MET1_LABEL, MET2_LABEL = (68, 5), (69, 5)

# pitches and clearances (um)
GRID = 0.005
CONTACT = 0.17
CONTACT_TO_GATE = 0.09
DIFF_END = 0.06
PAD_OFFSET = 0.36
LANE_PITCH = 0.6
TRACK = 0.3
SPINE = 0.4
STUB = 0.26
NECK = 0.14
ISLAND_GAP = 0.4
WELL_GAP = 0.75
RING_X = 12.4
RING_WIDTH = 0.5

# hold capacitors: left edge of each column's capm, 2 x 2, and the metal 3 kept clear of them
CAP_COLUMNS = (-5.42, 0.42)
CAP_SIDE = 5.0
PLATE_MARGIN = 0.2

# vertical wires on metal 3 (x in um), one for each net that leaves its row
SPINES = {
    "S1": [-2.45], "S2": [2.45], "PHI1": [-0.7, 0.7], "VALID": [0.0],
    "LA": [-1.4], "LB": [1.4], "OUTP": [-4.55], "OUTN": [4.55], "XA": [-3.15], "XB": [3.15],
    "GIP": [-7.1], "GRN": [-8.5], "GIN": [7.1], "GRP": [8.5],
    "REFP": [-11.3], "REFN": [11.3], "VDD": [-7.8, 7.8],
    "TE0": [-0.35], "TRIM0": [-1.05], "TE1": [-1.75], "TRIM1": [-2.45], "TE2": [-3.15],
    "TRIM2": [-3.85], "TE3": [-4.55], "TRIM3": [-5.25], "TE4": [-5.95], "TRIM4": [-9.9],
    "TE5": [-10.6], "TRIM5": [-11.3],
    "TD0": [0.35], "TD1": [1.75], "TD2": [3.15], "TD3": [4.55], "TD4": [5.95], "TD5": [10.6],
    # CAL stands just inside the substrate ring, because every column nearer the axis
    # on the left is taken where the driver rows stand.
    "TEH": [-9.2], "CAL": [-12.0],
}

# XA and XB rise on met4 and touch met3 only at their vias, and their met2 tracks
# narrow between vias, to keep their load low.
HIGH_SPINES = {"XA", "XB"}
HIGH_SPINE = 0.3

# Mirror partners share a lane height where their tracks allow, so that XA and XB
# see the same neighbours.
PARTNER = {"XB": "XA", "LB": "LA", "OUTN": "OUTP", "S2": "S1", "T2": "T1",
           **{f"TD{b}": f"TE{b}" for b in range(6)}}
LANE_PITCHES = {("pair", "sd"): 1.0}
LANE_ORDER = {
    ("pair", "sd"): ["S1", "XA", "XB", "S2"],
    ("pair", "gate"): ["GIP", "GRN", "GRP", "GIN"],
    ("latch_n", "sd"): ["VSS", "XA", "XB", "LA", "LB", "OUTP", "OUTN", "NV", "VALID"],
    ("latch_p", "sd"): ["VDD", "XA", "XB", "LA", "LB", "OUTP", "OUTN", "VALID"],
    ("latch_p", "gate"): ["LA", "PHI1", "LB"],
    ("trim_bank", "sd"): [f"T{side}{b}" for b in range(6) for side in "DE"] + ["TEH", "VDD"],
}

PORTS = ("VDD VSS VINP VINN REFP REFN SMP SMPB SMPI SMPIB SMPC SMPCB PHI1 CAL NBIAS "
         "TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUTP OUTN VALID").split()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("coarse_slice")


def snap(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    box = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*layer)).insert(box)


def square(cell, layer, x, y, size):
    half = int(round(size * 500))
    cx, cy = snap(x), snap(y)
    cell.shapes(layout.layer(*layer)).insert(db.Box(cx - half, cy - half, cx + half, cy + half))


def centres(length, size, pitch, margin):
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-9) + 1)
    first = round((length - (count - 1) * pitch) / 2 / GRID) * GRID
    return [first + index * pitch for index in range(count)]


def finger(device):
    width, length, fingers = SIZE[device]
    drawn = round(width / fingers / GRID) * GRID
    assert abs(drawn * fingers - width) <= 0.005 * width, f"{device} fingers off size"
    return drawn, length


# islands: a run of diffusion with contacts between its gates, or a tap

def mos(contacts, gates, kind="n"):
    assert len(contacts) == len(gates) + 1
    return dict(contacts=contacts, gates=gates, kind=kind, tap=False)


def tap(net, kind):
    return dict(contacts=[net], gates=[], kind=kind, tap=True)


def island_width(island):
    if island["tap"]:
        return 0.41
    total = 2 * DIFF_END + len(island["contacts"]) * CONTACT
    for device, _ in island["gates"]:
        total += finger(device)[1] + 2 * CONTACT_TO_GATE
    return total


def island_height(island):
    heights = {finger(device)[0] for device, _ in island["gates"]}
    assert len(heights) <= 1, "one island, one finger width"
    return heights.pop() if heights else 0.5


class Row:
    """Devices along one line, S/D lanes below and gate lanes above (mirrored when flipped)."""

    def __init__(self, name, islands, positions, flip=False, strap=True, align_top=False):
        self.name, self.islands, self.positions, self.flip = name, islands, positions, flip
        self.strap, self.align_top, self.dy = strap, align_top, 0.0
        self.cell = layout.create_cell(name)
        self.height = max(island_height(i) for i in self.islands if not i["tap"])
        self.pad_y = self.height + PAD_OFFSET
        self.pins = []
        for x0, island in zip(positions, islands):
            self.draw(x0, island)

    def box(self, layer, x1, y1, x2, y2):
        rect(self.cell, layer, x1, y1, x2, y2)

    def draw(self, x0, island):
        width, kind = island_width(island), island["kind"]
        if island["tap"]:
            tall = self.height
            self.box(TAP, x0, 0, x0 + width, tall)
            self.box(NSDM if kind == "p" else PSDM, x0 - 0.125, -0.125, x0 + width + 0.125, tall + 0.125)
            if kind == "p":
                self.box(NWELL, x0 - 0.2, -0.2, x0 + width + 0.2, tall + 0.2)
            self.contact(x0 + width / 2, tall, island["contacts"][0])
            return

        # diffusion, implants and wells
        height = island_height(island)
        self.dy = dy = self.height - height if self.align_top else 0.0
        self.box(DIFF, x0, dy, x0 + width, dy + height)
        self.box(NSDM if kind == "n" else PSDM, x0 - 0.125, dy - 0.125, x0 + width + 0.125, dy + height + 0.125)
        if kind == "p":
            self.box(NWELL, x0 - 0.2, dy - 0.2, x0 + width + 0.2, dy + height + 0.2)
        if island["gates"][0][0] in LVT:
            self.box(LVTN, x0 - 0.18, dy - 0.18, x0 + width + 0.18, dy + height + 0.18)

        # contacts and gates, left to right
        x = x0 + DIFF_END
        last = len(island["gates"]) - 1
        for index, net in enumerate(island["contacts"]):
            self.contact(x + CONTACT / 2, height, net)
            x += CONTACT
            if index == len(island["gates"]):
                break
            device, gate_net = island["gates"][index]
            length = finger(device)[1]
            x += CONTACT_TO_GATE

            # end dummies tie to their outer contact in li
            tie = None
            if device == "DUMMY" and index in (0, last):
                tie = x - CONTACT_TO_GATE - CONTACT / 2 if index == 0 else x + length + CONTACT_TO_GATE + CONTACT / 2
            self.gate(x, length, gate_net, tie)
            x += length + CONTACT_TO_GATE

    def contact(self, x, height, net):
        licons = [self.dy + y for y in centres(height, CONTACT, 0.34, 0.06)]
        for y in licons:
            square(self.cell, LICON, x, y, CONTACT)
        bottom, top = licons[0] - 0.085, licons[-1] + 0.085
        self.box(LI, x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
        mcons = [bottom + y for y in centres(top - bottom, CONTACT, 0.36, 0.0)]
        if not self.strap:
            mcons = mcons[:1]
        for y in mcons:
            square(self.cell, MCON, x, y, CONTACT)
        self.box(MET1, x - STUB / 2, mcons[0] - 0.145, x + STUB / 2, mcons[-1] + 0.145)
        self.pins.append(("sd", net, x, mcons[0]))

    def gate(self, x, length, net, tie=None):
        # Round the pad centre down to the grid, because an l=0.225 gate puts it between
        # grid points and the contacts would be written a grid step narrow.
        centre, pad = math.floor((x + length / 2) / GRID + 1e-6) * GRID, max(length, 0.27)
        self.box(POLY, x, self.dy - 0.13, x + length, self.pad_y)
        self.box(POLY, centre - pad / 2, self.pad_y - 0.165, centre + pad / 2, self.pad_y + 0.165)
        square(self.cell, LICON, centre, self.pad_y, CONTACT)
        square(self.cell, NPC, centre, self.pad_y, 0.37)
        self.box(LI, centre - 0.085, self.pad_y - 0.165, centre + 0.085, self.pad_y + 0.165)
        if tie is not None:
            self.box(LI, tie - 0.085, self.dy + self.height / 2, tie + 0.085, self.pad_y + 0.165)
            self.box(LI, min(tie, centre) - 0.085, self.pad_y - 0.165, max(tie, centre) + 0.085, self.pad_y + 0.165)
            return
        square(self.cell, MCON, centre, self.pad_y, CONTACT)
        self.box(MET1, centre - STUB / 2, self.pad_y - 0.145, centre + STUB / 2, self.pad_y + 0.145)
        self.pins.append(("gate", net, centre, self.pad_y))


def mirror_row(name, centre, right, swap, flip=False, strap=True, tail=(), head=(), align_top=False):
    """Places `right` outward from the axis and its mirror image, nets swapped, on the left.

    The `tail` islands follow on the right and the `head` islands, drawn left to right,
    on the left, without a mirror image."""
    def rename(item):
        return swap.get(item, item)

    left = [dict(island, contacts=[rename(n) for n in reversed(island["contacts"])],
                 gates=[(rename(d), rename(g)) for d, g in reversed(island["gates"])])
            for island in reversed(right)]
    islands = list(head) + left + centre + right + list(tail)
    centre_width = sum(island_width(i) for i in centre) + ISLAND_GAP * max(0, len(centre) - 1)
    half = ISLAND_GAP / 2 if not centre else centre_width / 2 + ISLAND_GAP
    positions, x = [], half
    for island in list(right) + list(tail):
        positions.append(x)
        x += island_width(island) + ISLAND_GAP
    right_positions = positions[:len(right)]
    tail_positions = positions[len(right):]
    left_positions = [-p - island_width(i) for p, i in zip(right_positions, right)][::-1]
    centre_positions, x = [], -centre_width / 2
    for island in centre:
        centre_positions.append(x)
        x += island_width(island) + ISLAND_GAP
    head_positions, x = [], min(left_positions + centre_positions, default=ISLAND_GAP - half)
    for island in reversed(list(head)):
        x -= ISLAND_GAP + island_width(island)
        head_positions.insert(0, x)
    positions = head_positions + left_positions + centre_positions + right_positions + tail_positions
    return Row(name, islands, positions, flip, strap, align_top)


def swaps(*pairs):
    table = {}
    for a, b in pairs:
        table[a], table[b] = b, a
    return table


BITS = range(6)

# tail row: tail mirrors with their PHI1 switches next to the axis
tail_right = [mos(["S2", "T2"], [("XMS2", "PHI1")]),
              mos(["T2", "VSS", "T2", "VSS", "T2"], [("XMT2", "NBIAS")] * SIZE["XMT2"][2])]
rows = [mirror_row("tail", [], tail_right, swaps(("S1", "S2"), ("T1", "T2"), ("XMS1", "XMS2"), ("XMT1", "XMT2")))]

# input row: every device 4 fingers, each centroid on the axis, XA and XB mirror images
pair_contacts = "S1 S1 XA S2 XB S1 XB S2 XA S1 XB S2 XA S1 XA S2 XB S1 S1".split()
pair_gates = "DUMMY XMIP XMRN XMIN XMRP XMRP XMIN XMRN XMIP XMRP XMIN XMRN XMIP XMIP XMRN XMIN XMRP DUMMY".split()
gate_nets = {"DUMMY": "S1", "XMIP": "GIP", "XMRP": "GRP", "XMIN": "GIN", "XMRN": "GRN"}
for device in gate_nets:
    assert pair_gates.count(device) == (2 if device == "DUMMY" else SIZE[device][2])
# The contacts are strapped in met1 only at the stub end, because full-height met1
# beside the tail contacts added about 5 fF to XA and XB and cut the trim span.
rows.append(mirror_row("pair", [mos(pair_contacts, [(d, gate_nets[d]) for d in pair_gates])], [], {}, strap=False))

# latch, output and VALID drivers
latch_swap = swaps(("LA", "LB"), ("XA", "XB"), ("OUTP", "OUTN"), ("XMLA", "XMLB"), ("XMOPN", "XMONN"),
                   ("XMKA", "XMKB"), ("XMRA", "XMRB"), ("XMXA", "XMXB"), ("XMOPP", "XMONP"))
# The VALID stack stands at the right end, because beside the axis its drain
# coupled to LA alone and unbalanced the latch.
rows.append(mirror_row(
    "latch_n", [],
    [mos(["LB", "XB"], [("XMLB", "LA")]), mos(["VSS", "OUTN"], [("XMONN", "LB")])], latch_swap,
    tail=[mos(["VALID", "NV", "VSS"], [("XMVN1", "LA"), ("XMVN2", "LB")])]))
rows.append(mirror_row(
    "latch_p", [mos(["VDD", "VALID", "VDD"], [("XMVP1", "LA"), ("XMVP2", "LB")], "p")],
    [mos(["XB", "VDD"], [("XMXB", "PHI1")], "p"), mos(["VDD", "LB"], [("XMRB", "PHI1")], "p"),
     mos(["LB", "VDD"], [("XMKB", "LA")], "p"), mos(["VDD", "OUTN"], [("XMONP", "LB")], "p"),
     tap("VDD", "p")], latch_swap, flip=True))

# Trim capacitors, bit 0 next to the axis, XB bank on the right. Their diffusions line
# up on the gate side, so the XA and XB poly runs no further over field than it must.
# The half-step unit stands outside bit 5, and its XB image is the dummy on VDD.
trim_swap = swaps(("XA", "XB"), *[(f"TE{b}", f"TD{b}") for b in BITS], *[(f"XMTA{b}", f"XMTB{b}") for b in BITS])
trim_swap.update(swaps(("TEH", "VDD"), ("XMTAH", "XMTBH")))
rows.append(mirror_row(
    "trim_bank", [],
    [mos([f"TD{b}"] * (SIZE[f"XMTB{b}"][2] + 1), [(f"XMTB{b}", "XB")] * SIZE[f"XMTB{b}"][2]) for b in BITS]
    + [mos(["VDD", "VDD"], [("XMTBH", "XB")])],
    trim_swap, flip=True, align_top=True))


def inverter(device, supply, gate, out, kind):
    fingers = SIZE[device][2]
    contacts = [supply if index % 2 == 0 else out for index in range(fingers + 1)]
    return mos(contacts, [(device, gate)] * fingers, kind)


# trim drivers: TE inverters on the left, TD inverters on the right, bit by bit, and
# the CAL inverter for the half-step unit beyond bit 5 on the left
driver_swap = {}
for b in BITS:
    driver_swap.update({f"TE{b}": f"TRIM{b}", f"TD{b}": f"TE{b}",
                        f"XMDN{b}": f"XMEN{b}", f"XMDP{b}": f"XMEP{b}"})
rows.append(mirror_row(
    "driver_n", [], [inverter(f"XMDN{b}", "VSS", f"TE{b}", f"TD{b}", "n") for b in BITS], driver_swap,
    head=[mos(["TEH", "VSS"], [("XMEH", "CAL")])]))
rows.append(mirror_row(
    "driver_p", [], [inverter(f"XMDP{b}", "VDD", f"TE{b}", f"TD{b}", "p") for b in BITS], driver_swap,
    flip=True, tail=[tap("VDD", "p")], head=[tap("VDD", "p"), mos(["TEH", "VDD"], [("XMEPH", "CAL")], "p")]))


# hold switches, one unit under each capacitor, all drawn alike
def hold_unit(gate_net, near, far, n_first, n_second, p_first, p_second, gates):
    return [mos([near, gate_net, far], [(n_first, gates[0]), (n_second, gates[1])]),
            mos([near, gate_net, far], [(p_first, gates[2]), (p_second, gates[3])], "p"),
            tap("VDD", "p")]


def hold_row(name, left, right):
    row_islands = left + right
    positions = []
    for unit, start in ((left, CAP_COLUMNS[0]), (right, CAP_COLUMNS[1])):
        x = start
        for index, island in enumerate(unit):
            if index:
                x += WELL_GAP if unit[index - 1]["kind"] != island["kind"] else ISLAND_GAP
            positions.append(x)
            x += island_width(island)
    return Row(name, row_islands, positions)


rows.append(hold_row(
    "hold_input",
    hold_unit("GIP", "VINP", "REFP", "XMNIP", "XMNCP", "XMPIP", "XMPCP", ["SMPI", "SMPC", "SMPIB", "SMPCB"]),
    hold_unit("GIN", "VINN", "REFN", "XMNIN", "XMNCN", "XMPIN", "XMPCN", ["SMPI", "SMPC", "SMPIB", "SMPCB"])))
rows.append(hold_row(
    "hold_reference",
    hold_unit("GRN", "REFN", "REFN", "XMNRN", "XMNDN", "XMPRN", "XMPDN", ["SMP", "VSS", "SMPB", "VDD"]),
    hold_unit("GRP", "REFP", "REFP", "XMNRP", "XMNDP", "XMPRP", "XMPDP", ["SMP", "VSS", "SMPB", "VDD"])))
CAPS_ABOVE = {"hold_input": ("GIP", "GIN"), "hold_reference": ("GRN", "GRP")}


# keep every row inside the substrate ring
for row in rows:
    right = max(x + island_width(i) for x, i in zip(row.positions, row.islands))
    assert min(row.positions) > -RING_X + 1.0 and right < RING_X - 1.0, f"{row.name} reaches the ring"


def pitch(row, kind):
    return LANE_PITCHES.get((row.name, kind), LANE_PITCH)


# lanes: each net in a channel gets a met2 track at the first free height
def lane_spans(row, kind):
    spans = {}
    for pin_kind, net, x, _ in row.pins:
        if pin_kind == kind:
            spans.setdefault(net, []).append(x)
    return spans


channel_nets = {}
for row in rows:
    for kind in ("sd", "gate"):
        for net in lane_spans(row, kind):
            channel_nets.setdefault(net, []).append((row.name, kind))

for row in rows:
    row.lanes = {}
    for kind in ("sd", "gate"):
        spans = lane_spans(row, kind)
        if row.name in CAPS_ABOVE and kind == "gate":
            spans.setdefault("VSS", [])
        occupied = []
        order = LANE_ORDER.get((row.name, kind)) or sorted(
            spans, key=lambda n: (n not in ("VSS", "VDD"), PARTNER.get(n, n), n))
        for net in order:
            xs = list(spans[net])
            if net == "VSS":
                xs += [-RING_X, RING_X]
            if net != "VSS" and (len(channel_nets[net]) > 1 or net == "VDD"):
                assert net in SPINES, f"{net} needs a spine"
                # A net with pins on one side of the axis only stops at that side's spine,
                # so the VDD of the XB half-step dummy stays out of the XA bank.
                near = [x for x in SPINES[net] if all(x * pin > 0 for pin in spans[net])]
                xs += near or SPINES[net]
            if net in CAPS_ABOVE.get(row.name, ()) and kind == "sd":
                xs += SPINES[net]
            low, high = min(xs) - 0.25, max(xs) + 0.25
            lane = 0
            while any(l == lane and not (high + 0.15 < lo or low > hi + 0.15) for l, lo, hi in occupied):
                lane += 1
            occupied.append((lane, low, high))
            row.lanes.setdefault(kind, {})[net] = (lane, low, high, spans[net])
        row.lanes.setdefault(kind, {})

# stack the rows, each with its S/D lanes and gate lanes
y = 2.0
cap_bands = {}
for row in rows:
    sd_count = 1 + max([lane for lane, *_ in row.lanes["sd"].values()] or [-1])
    gate_count = 1 + max([lane for lane, *_ in row.lanes["gate"].values()] or [-1])
    local_low = -0.9 - max(0, sd_count - 1) * pitch(row, "sd")
    local_high = row.pad_y + 0.9 + max(0, gate_count - 1) * pitch(row, "gate")
    base = round((y - local_low if not row.flip else y + local_high) / GRID) * GRID
    row.base, row.sign = base, (-1 if row.flip else 1)
    y += local_high - local_low + 0.3
    if row.name in CAPS_ABOVE:
        cap_bands[row.name] = y + PLATE_MARGIN
        y += CAP_SIDE + 2 * PLATE_MARGIN + 1.0
    transform = db.Trans(db.Trans.M0, 0, snap(base)) if row.flip else db.Trans(0, snap(base))
    top.insert(db.CellInstArray(row.cell.cell_index(), transform))
height_top = y + 1.0


def lane_y(row, kind, lane):
    if kind == "sd":
        local = -0.6 - lane * pitch(row, kind)
    else:
        local = row.pad_y + 0.6 + lane * pitch(row, kind)
    return row.base + row.sign * local


# tracks on met2 and stubs on met1 from each pin to its track
track_y = {}
for row in rows:
    for kind, lanes in row.lanes.items():
        for net, (lane, low, high, xs) in lanes.items():
            ly = lane_y(row, kind, lane)
            track_y.setdefault(net, []).append((ly, low, high))
            if net in HIGH_SPINES:
                rect(top, MET2, low, ly - NECK / 2, high, ly + NECK / 2)
                pads = []
                for x in sorted(list(xs) + SPINES[net]):
                    if pads and x - 0.2 < pads[-1][1] + 0.3:
                        pads[-1][1] = x + 0.2
                    else:
                        pads.append([x - 0.2, x + 0.2])
                for left, right in pads:
                    rect(top, MET2, left, ly - TRACK / 2, right, ly + TRACK / 2)
                continue
            rect(top, MET2, low, ly - TRACK / 2, high, ly + TRACK / 2)
    # Run the XA stubs of the input row down to the XB lane, so that XA carries the
    # same stub length and crossings as XB.
    for pin_kind, net, x, local in row.pins:
        lane, *_ = row.lanes[pin_kind][net]
        ly = lane_y(row, pin_kind, lane)
        start = row.base + row.sign * local
        end = ly
        if row.name == "pair" and net == "XA":
            end = lane_y(row, pin_kind, row.lanes[pin_kind]["XB"][0])
        rect(top, MET1, x - NECK / 2, start, x + NECK / 2, end)
        rect(top, MET1, x - STUB / 2, ly - 0.16, x + STUB / 2, ly + 0.16)
        square(top, VIA1, x, ly, 0.15)

# substrate ring on tap, li and met1, with the VSS tracks landing on it
ring_low, ring_high = 0.5, height_top
for x in (-RING_X, RING_X):
    rect(top, TAP, x - RING_WIDTH / 2, ring_low, x + RING_WIDTH / 2, ring_high)
    rect(top, LI, x - 0.17, ring_low + 0.05, x + 0.17, ring_high - 0.05)
    rect(top, MET1, x - 0.2, ring_low + 0.05, x + 0.2, ring_high - 0.05)
for y in (ring_low, ring_high):
    rect(top, TAP, -RING_X - RING_WIDTH / 2, y - RING_WIDTH / 2, RING_X + RING_WIDTH / 2, y + RING_WIDTH / 2)
    rect(top, LI, -RING_X, y - 0.17, RING_X, y + 0.17)
    rect(top, MET1, -RING_X, y - 0.2, RING_X, y + 0.2)
region = db.Region()
for x in (-RING_X, RING_X):
    region.insert(db.Box(snap(x - RING_WIDTH / 2), snap(ring_low - RING_WIDTH / 2),
                         snap(x + RING_WIDTH / 2), snap(ring_high + RING_WIDTH / 2)))
for y in (ring_low, ring_high):
    region.insert(db.Box(snap(-RING_X - RING_WIDTH / 2), snap(y - RING_WIDTH / 2),
                         snap(RING_X + RING_WIDTH / 2), snap(y + RING_WIDTH / 2)))
top.shapes(layout.layer(*PSDM)).insert(region.sized(snap(0.125)))
for x in (-RING_X, RING_X):
    for y in centres(ring_high - ring_low - 0.6, CONTACT, 0.5, 0.0):
        square(top, LICON, x, ring_low + 0.3 + y, CONTACT)
        square(top, MCON, x, ring_low + 0.3 + y, CONTACT)
for y in (ring_low, ring_high):
    for x in centres(2 * RING_X - 0.6, CONTACT, 0.5, 0.0):
        square(top, LICON, -RING_X + 0.3 + x, y, CONTACT)
        square(top, MCON, -RING_X + 0.3 + x, y, CONTACT)
for ly, low, high in track_y["VSS"]:
    for x in (-RING_X, RING_X):
        square(top, VIA1, x, ly, 0.15)

# spines on met3, with via2 onto every track of their net
spine_ranges = []
for net, xs in SPINES.items():
    for x in xs:
        levels = [ly for ly, low, high in track_y.get(net, []) if low <= x <= high]
        ends = list(levels)
        if net == "XA":
            ends.append(min(ly for ly, _, _ in track_y["XB"]))
        # Every hold spine runs up to the top row of capacitors, so that the input and
        # reference gates carry the same length of met3.
        for row_name, cap_nets in CAPS_ABOVE.items():
            if net in cap_nets:
                ends.append(max(cap_bands.values()) + CAP_SIDE / 2)
        if len(ends) < 2:
            continue
        low, high = min(ends) - 0.2, max(ends) + 0.2
        if net in HIGH_SPINES:
            rect(top, MET4, x - HIGH_SPINE / 2, low, x + HIGH_SPINE / 2, high)
            for ly in levels:
                rect(top, MET3, x - SPINE / 2, ly - 0.35, x + SPINE / 2, ly + 0.35)
                square(top, MET4, x, ly, SPINE)
                square(top, VIA2, x, ly, 0.2)
                square(top, VIA3, x, ly, 0.2)
            spine_ranges.extend((net, x, ly - 0.35, ly + 0.35) for ly in levels)
            continue
        rect(top, MET3, x - SPINE / 2, low, x + SPINE / 2, high)
        for ly in levels:
            square(top, VIA2, x, ly, 0.2)
        spine_ranges.append((net, x, low, high))
for index, (net, x, low, high) in enumerate(spine_ranges):
    for other, x2, low2, high2 in spine_ranges[index + 1:]:
        if not (high < low2 - 0.3 or low > high2 + 0.3):
            assert abs(x - x2) >= SPINE + 0.3 - 1e-6, f"spines {net} and {other} collide"

# hold capacitors, top plate on met4 with its own via3 drop beside the array
for row_name, nets in CAPS_ABOVE.items():
    bottom = cap_bands[row_name]
    row = next(r for r in rows if r.name == row_name)
    vss_lane, *_ = row.lanes["gate"]["VSS"]
    vss_y = lane_y(row, "gate", vss_lane)

    # One bottom plate under both capacitors of a row, because two VSS plates would
    # have to stand 1.2 um apart.
    rect(top, MET3, CAP_COLUMNS[0] - PLATE_MARGIN, bottom - PLATE_MARGIN,
         CAP_COLUMNS[1] + CAP_SIDE + PLATE_MARGIN, bottom + CAP_SIDE + PLATE_MARGIN)
    for column, net in zip(CAP_COLUMNS, nets):
        x1, x2, y1, y2 = column, column + CAP_SIDE, bottom, bottom + CAP_SIDE
        rect(top, CAPM, x1, y1, x2, y2)
        rect(top, MET4, x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3)
        for vx in centres(CAP_SIDE - 1.0, 0.2, 0.8, 0.0):
            for vy in centres(CAP_SIDE - 1.0, 0.2, 0.8, 0.0):
                square(top, VIA3, x1 + 0.5 + vx, y1 + 0.5 + vy, 0.2)

        # bottom plate down to the VSS track
        rect(top, MET3, x1 + 1.0, vss_y - 0.2, x2 - 1.0, y1)
        for vx in centres(CAP_SIDE - 2.4, 0.2, 0.6, 0.0):
            square(top, VIA2, x1 + 1.2 + vx, vss_y, 0.2)

        # top plate across to its spine
        spine_x = SPINES[net][0]
        cy = y1 + CAP_SIDE / 2
        near = x2 - 0.3 if spine_x > x2 else x1 + 0.3
        rect(top, MET4, min(near, spine_x - 0.3), cy - 0.4, max(near, spine_x + 0.3), cy + 0.4)
        square(top, VIA3, spine_x, cy, 0.2)

# implants, wells and NPC merged across small gaps
top.flatten(-1, True)
for layer, gap in ((NSDM, 0.38), (PSDM, 0.38), (LVTN, 0.38), (NPC, 0.27), (NWELL, 1.27)):
    index = layout.layer(*layer)
    merged = db.Region(top.shapes(index))
    merged = merged.sized(snap(gap / 2)).sized(-snap(gap / 2))
    top.shapes(index).clear()
    top.shapes(index).insert(merged.merged())

# port labels on the first track of each port, VSS on the ring
for net in PORTS:
    if net == "VSS":
        text, layer = db.Text(net, db.Trans(snap(-RING_X), snap(ring_low + 2.0))), MET1_LABEL
    else:
        ly, low, high = track_y[net][0]
        text, layer = db.Text(net, db.Trans(snap((low + high) / 2), snap(ly))), MET2_LABEL
    top.shapes(layout.layer(*layer)).insert(text)

# write the GDS
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
target = os.path.join(root, "build", "gds", "coarse_slice.gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
box = top.dbbox()
print(f"coarse_slice: {box.width():.2f} x {box.height():.2f} um, {len(rows)} rows, written to {target}")
