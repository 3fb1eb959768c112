import json
import math
import sys
from pathlib import Path

import gdstk

# SIZES
# One line for twin devices of the P and N halves, or for one shared device, in the schematic's names.
DEVICES = [
    # group      P half       N half       PCell   w       l        ng
    ("pair",     "XM1A",      "XM2A",      "nmos", "9u",   "0.2u",  2),
    ("pair",     "XM1B",      "XM2B",      "nmos", "9u",   "0.2u",  2),
    ("pair",     "XM1C",      "XM2C",      "nmos", "9u",   "0.2u",  2),
    ("pair",     "XM1D",      "XM2D",      "nmos", "9u",   "0.2u",  2),
    ("load",     "XMLPA",     "XMLNA",     "pmos", "5u",   "0.13u", 2),
    ("load",     "XMLPB",     "XMLNB",     "pmos", "5u",   "0.13u", 2),
    ("load",     "XMLPC",     "XMLNC",     "pmos", "5u",   "0.13u", 2),
    ("supply",   "XMCPA",     "XMCNA",     "pmos", "12u",  "0.13u", 4),
    ("supply",   "XMCPB",     "XMCNB",     "pmos", "12u",  "0.13u", 4),
    ("mirror",   "XMB",       None,        "pmos", "3u",   "0.13u", 1),
    ("feedback", "XRFP",      "XRFN",      "rppd", "1u",   "6.4u",  None),
    ("drain",    "XRDP",      "XRDN",      "rppd", "4u",   "10u",   None),
    ("source",   "XRS",       None,        "rppd", "5u",   "2.67u", None),
    ("switch",   "XMENA",     "XMENB",     "nmos", "48u",  "0.13u", 8),
    ("negcap",   "XNC.XMPA",  "XNC.XMNA",  "nmos", "10u",  "0.2u",  2),
    ("negcap",   "XNC.XMPB",  "XNC.XMNB",  "nmos", "10u",  "0.2u",  2),
    ("tail",     "XNC.XMTP",  "XNC.XMTN",  "nmos", "240u", "0.5u",  24),
    ("diode",    "XNC.XMD",   None,        "nmos", "30u",  "0.5u",  3),
    ("cap",      "XNC.XC1",   None,        "cmim", "8.5u", "8.5u",  None),
]

PCELLS = Path("build/gds/pcells")
OUTPUT = Path("build/gds/tia.gds")

LAYER = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
TWIN = {"OUTP": "OUTN", "INP": "INN", "FBP": "FBN", "SP": "SN"}
TWIN.update({n: p for p, n in TWIN.items()})

GRID = 0.005
VIA = 0.19
TRACK = 0.2
PITCH = 0.6
SUPPLIES = ("VDD", "VSS", "S", "FOOT")

# DEVICE TABLE

SIZE = {}
GROUP = {}
N_HALF = set()
for group, p_name, n_name, pcell, w, l, ng in DEVICES:
    for name in (p_name, n_name):
        if name:
            SIZE[name] = (pcell, w, l, ng)
            GROUP.setdefault(group, []).append(name)
    if n_name:
        N_HALF.add(n_name)


def um(value):
    return float(value.rstrip("u"))


def key(pcell, w, l, ng=None):
    name = f"{pcell}_w{w}_l{l}" + (f"_ng{ng}" if ng else "")
    return name.replace(".", "p")


def dummy_of(group):
    pcell, w, l, ng = SIZE[GROUP[group][0]]
    return (pcell, f"{um(w) / ng:g}u", l, 1)


def pcell_list():
    sizes = set(SIZE.values()) | {dummy_of("pair"), dummy_of("negcap")}
    sizes |= {("ptap1", "2u", "1u", None), ("ntap1", "2u", "1u", None)}
    for pcell, w, l, ng in sorted(sizes, key=str):
        parameters = {"w": w, "l": l} | ({"ng": str(ng)} if ng else {})
        print(key(pcell, w, l, ng), pcell, json.dumps(parameters, separators=(",", ":")))


def twin(net):
    return TWIN.get(net, net)


def interleave(*groups):
    pairs = [(GROUP[g][2 * i], GROUP[g][2 * i + 1]) for g in groups for i in range(len(GROUP[g]) // 2)]
    return [p if i % 2 == 0 else n for i, (p, n) in enumerate(pairs)]


def nets(names, *terminals):
    return {name: tuple(map(twin, terminals)) if name in N_HALF else terminals for name in names}


# DRAWING HELPERS

def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def square(cell, layer, x, y, size):
    # The centre is snapped first, so that a via keeps its exact size wherever it lands
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, bottom, top, pads=True):
    first, last = METALS.index(bottom), METALS.index(top)
    for i in range(first, last):
        square(cell, "v" + str(i + 1), x, y, VIA)
    for i in range(first + 1, last) if pads else ():
        square(cell, METALS[i], x, y, 0.38)
    for i in (first, last) if pads else ():
        square(cell, METALS[i], x, y, 0.29)


class Shapes:
    def __init__(self, boxes):
        self.boxes = boxes

    def on(self, layer):
        return sorted(self.boxes.get(LAYER[layer], []))


LIBRARY = {}


def pcell(size):
    name = key(*size)
    if name not in LIBRARY:
        cell = gdstk.read_gds(PCELLS / f"{name}.gds").cells[0]
        boxes = {}
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            box = (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
            boxes.setdefault((polygon.layer, polygon.datatype), set()).add(box)
        LIBRARY[name] = (cell, {k: sorted(v) for k, v in boxes.items()})
    return LIBRARY[name]


def active_width(size):
    boxes = pcell(size)[1][(1, 0)]
    return max(b[2] for b in boxes) - min(b[0] for b in boxes)


def place(cell, size, x, y, rotate=False):
    master, boxes = pcell(size)
    cell.add(gdstk.Reference(master, (snap(x), snap(y)), rotation=math.pi / 2 if rotate else 0))
    moved = {}
    for layer, items in boxes.items():
        for x0, y0, x1, y1 in items:
            if rotate:
                x0, y0, x1, y1 = -y1, x0, -y0, x1
            moved.setdefault(layer, []).append((x0 + x, y0 + y, x1 + x, y1 + y))
    return Shapes({k: sorted(v) for k, v in moved.items()})


# WIRING REGISTER
# Tracks are horizontal Metal2, trunks vertical Metal3 and buses horizontal Metal4. A via is dropped
# wherever a trunk crosses a track or a bus of its own net, and a bus spans the trunks that reach it.
# A track given its taps is drawn only from its first tap or trunk to its last, once the trunks
# are known, since every micron of a signal track beside another net adds to both.

TRACKS = []
TRUNKS = []
BUSES = []
CLIPPED = []


def track(cell, net, x0, x1, y, width=TRACK, mirrored=False, taps=None):
    TRACKS.append((net, x0, x1, y))
    if mirrored:
        TRACKS.append((twin(net), x0, x1, -y))
    if taps is None:
        rect(cell, "m2", x0, y - width / 2, x1, y + width / 2)
    else:
        CLIPPED.append((cell, net, x0, x1, y, width, mirrored, list(taps)))


def trunk(net, x, y0, y1):
    TRUNKS.append((net, snap(x), min(y0, y1), max(y0, y1)))


def join(net, x, y, goal, step=1.0):
    """Runs a trunk from a track of the top half at y to goal, and the mirrored trunk of its twin,
    one step to the right where the two would overlap across the axis."""
    trunk(net, x, y, goal)
    crossing = (y > 0) != (goal > 0)
    trunk(twin(net), x + step if crossing else x, -y, -goal)


def bus(net, y):
    BUSES.append((net, snap(y)))


def crosses(net, x0, x1, y):
    return [x for other, x, y0, y1 in TRUNKS if other == net and x0 + 0.15 <= x <= x1 - 0.15 and y0 <= y <= y1]


def wire(cell):
    for net, x, y0, y1 in TRUNKS:
        rect(cell, "m3", x - TRACK / 2, y0 - 0.15, x + TRACK / 2, y1 + 0.15)
        for other, x0, x1, y in TRACKS:
            if other == net and x0 + 0.15 <= x <= x1 - 0.15 and y0 <= y <= y1:
                via(cell, x, y, "m2", "m3", pads=False)
        for other, y in BUSES:
            if other == net and y0 <= y <= y1:
                via(cell, x, y, "m3", "m4", pads=False)
    for net, y in BUSES:
        reach = [x for other, x, y0, y1 in TRUNKS if other == net and y0 <= y <= y1]
        rect(cell, "m4", min(reach) - 0.15, y - TRACK / 2, max(reach) + 0.15, y + TRACK / 2)

    # Clipped tracks keep at least 0.8 um for the Metal2 area rule
    for owner, net, x0, x1, y, width, mirrored, taps in CLIPPED:
        ends = taps + crosses(net, x0, x1, y) + (crosses(twin(net), x0, x1, -y) if mirrored else [])
        left, right = min(ends) - 0.15, max(ends) + 0.15
        short = max(0.0, 0.8 - (right - left)) / 2
        rect(owner, "m2", left - short, y - width / 2, right + short, y + width / 2)


def label(cell, net, metal, x, y):
    number = LAYER[metal][0]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=25))
    cell.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1), layer=number, datatype=2))


# ROWS

class Row:
    pass


def mos_row(cell, names, terminals, x, y, gate_side=1, dummy=None, diode=False, space=0.5,
            extend=(0.3, 0.3), gate_extend=(0.3, 0.3), gate_pitch=PITCH, rail=None, gate_at=None, mirrored=True):
    """Places MOS devices side by side with their active bottoms at y, and wires sources and
    drains to Metal2 tracks over the active and gates to tracks beyond a poly bar. Given a rail,
    the sources run that far beyond the active on the side away from the gates, to a Metal1 rail
    of taps, and get no track. Given gate_at, a shared gate bar meets its track only there."""
    row = Row()
    devices = []
    placed = []
    order = ([None] if dummy else []) + names + ([None] if dummy else [])
    for name in order:
        size = dummy if name is None else SIZE[name]
        shapes = place(cell, size, x, y)
        placed.append(shapes)
        fingers = sorted(set((b[0], b[2]) for b in shapes.on("poly")))
        strips = sorted(set((b[0], b[2]) for b in shapes.on("m1")))
        width = max(b[2] for b in shapes.boxes[(1, 0)]) - x
        height = max(b[3] for b in shapes.boxes[(1, 0)]) - y
        net = ("VSS", "VSS", "VSS") if name is None else terminals[name]
        devices.append((name, net, fingers, strips, height))
        x += width + space
    implants = [b for shapes in placed for b in shapes.boxes.get((14, 0), [])]
    if implants:
        rect(cell, "psd", min(b[0] for b in implants), min(b[1] for b in implants),
             max(b[2] for b in implants), max(b[3] for b in implants))
    row.left = min(s[0][0] for *_, s, _ in devices)
    row.right = max(s[-1][1] for *_, s, _ in devices)
    row.x0, row.x1 = row.left - extend[0], row.right + extend[1]
    height = min(d[4] for d in devices)
    top = max(d[4] for d in devices)

    # SOURCE AND DRAIN TRACKS
    # Drains take the tracks nearest the axis, sources the one nearest the gate bar.
    sd_nets = []
    for name, (d, g, s), *_ in devices:
        if name is not None and not diode and d not in sd_nets:
            sd_nets.append(d)
    for name, (d, g, s), *_ in devices:
        if name is not None and s not in sd_nets and rail is None:
            sd_nets.append(s)
    if gate_side < 0:
        sd_nets.reverse()
    pitch = height / len(sd_nets)
    row.tracks = {}
    for k, n in enumerate(sd_nets):
        row.tracks[n] = snap(y + pitch * (k + 0.5))

    # GATE BARS
    # With one gate net the bars join into one Metal1 strip under its track. With more, every bar
    # has a stub to its own track beyond the bars, so that no track runs over another net's bar.
    # The dummies' track comes last, which keeps the signal trunks short.
    edge = y + top + 0.25 if gate_side > 0 else y - 0.25
    bar0, bar1 = sorted((edge, edge + 0.3 * gate_side))
    bar = (bar0 + bar1) / 2
    gate_nets = []
    for name, (d, g, s), *_ in devices:
        if g not in gate_nets:
            gate_nets.append(g)
    gate_nets.sort(key=lambda n: n in SUPPLIES)
    shared = len(gate_nets) == 1
    first = bar if shared else bar + gate_side * 0.65
    row.gates = {n: snap(first + gate_side * gate_pitch * k) for k, n in enumerate(gate_nets)}
    sd_taps = {n: [] for n in row.tracks}
    gate_taps = {n: [] for n in row.gates}
    if shared:
        rect(cell, "m1", devices[0][2][0][0] - 0.15, bar0, devices[-1][2][-1][1] + 0.15, bar1)

    for name, (d, g, s), fingers, strips, height in devices:
        end = y + height + 0.18 if gate_side > 0 else y - 0.18
        for f0, f1 in fingers:
            rect(cell, "poly", f0, end, f1, edge)
            square(cell, "cont", (f0 + f1) / 2, bar, 0.16)
        left = (fingers[0][0] + fingers[0][1]) / 2 - 0.15
        right = (fingers[-1][0] + fingers[-1][1]) / 2 + 0.15
        rect(cell, "poly", left, bar0, right, bar1)
        middle = (left + right) / 2
        tied = [strip for k, strip in enumerate(strips) if name is None or (diode and k % 2 == 1)]
        left = min([left] + [x0 for x0, x1 in tied])
        right = max([right] + [x1 for x0, x1 in tied])
        rect(cell, "m1", left, bar0, right, bar1)
        if shared:
            chosen = fingers[:: max(1, len(fingers) // 4)]
            if gate_at is not None:
                chosen = {min(fingers, key=lambda f: abs(f[0] + f[1] - 2 * xg)) for xg in gate_at}
            for f0, f1 in sorted(chosen):
                via(cell, (f0 + f1) / 2, bar, "m1", "m2", pads=False)
                gate_taps[g].append((f0 + f1) / 2)
        else:
            rect(cell, "m1", middle - 0.125, bar, middle + 0.125, row.gates[g] + 0.145 * gate_side)
            via(cell, middle, row.gates[g], "m1", "m2", pads=False)
            gate_taps[g].append(middle)

        # Sources even, drains odd
        for k, (x0, x1) in enumerate(strips):
            centre = (x0 + x1) / 2
            n = s if k % 2 == 0 else d
            if (x0, x1) in tied:
                rect(cell, "m1", x0, y + height if gate_side > 0 else bar0, x1, bar1 if gate_side > 0 else y)
            elif rail is not None and n == s:
                rect(cell, "m1", x0, y if gate_side > 0 else y + height, x1, y - rail if gate_side > 0 else y + height + rail)
            else:
                rect(cell, "m1", centre - 0.125, row.tracks[n] - 0.145, centre + 0.125, row.tracks[n] + 0.145)
                via(cell, centre, row.tracks[n], "m1", "m2", pads=False)
                sd_taps[n].append(centre)

    # TRACKS
    for n, yt in row.tracks.items():
        width = max(TRACK, min(0.6, pitch - 0.4)) if n in SUPPLIES else TRACK
        track(cell, n, row.x0, row.x1, yt, width, mirrored, taps=sd_taps[n])
    for n, yg in row.gates.items():
        track(cell, n, row.left - gate_extend[0], row.right + gate_extend[1], yg, TRACK, mirrored, taps=gate_taps[n])
    row.centres = [(name, (f[0][0] + f[-1][1]) / 2) for name, _, f, _, _ in devices]
    row.top = max(row.gates.values()) + TRACK / 2 if gate_side > 0 else y + top
    return row


def res_row(cell, names, terminals, x, y, space=0.7):
    """Places rppd resistors upright side by side and gives each head a Metal2 pad."""
    row = Row()
    row.heads = {}
    for name in names:
        shapes = place(cell, SIZE[name], x, y)
        heads = shapes.on("m1")
        for (x0, y0, x1, y1), n in zip(heads, terminals[name]):
            via(cell, (x0 + x1) / 2, (y0 + y1) / 2, "m1", "m2")
            track(cell, n, x0, x1, (y0 + y1) / 2, 0.3, mirrored=True)
            row.heads.setdefault(name, []).append(((x0 + x1) / 2, (y0 + y1) / 2))
        x = max(b[2] for b in shapes.on("m1")) + 0.2 + space
    row.x1 = x - space
    row.top = max(y for heads in row.heads.values() for _, y in heads) + 0.15
    return row


def taps(cell, kind, x0, x1, y, net, gap, mirrored=True, joined=False):
    """A row of tap tiles 2 um wide from x0 to x1 with their bottom at y, under a Metal2 rail.
    Joined tiles also share a Metal1 strip along their bottom edge."""
    count = max(2, int((x1 - x0 + gap) // (2 + gap)))
    if joined:
        rect(cell, "m1", x0 + 0.07, y + 0.03, x1 - 0.07, y + 0.33)
    for k in range(count):
        xk = x0 + k * (x1 - x0 - 2) / (count - 1)
        place(cell, (kind, "2u", "1u", None), xk, y)
        for x_via in (xk + 0.5, xk + 1.5):
            via(cell, x_via, y + 0.5, "m1", "m2", pads=False)
    track(cell, net, x0, x1, y + 0.5, 0.6, mirrored)
    return y + 0.5


# FLOORPLAN
# The P half is drawn above the horizontal axis and mirrored below it, where each device becomes
# its twin of the N half. Shared devices sit on the axis.

def build():
    half = gdstk.Cell("tia_half")
    top = gdstk.Cell("tia")
    axis_gap = 1.0
    output_bus = 0.9
    mirror_x = 1.5
    signal_pitch = 1.2

    # PMOS SOURCES
    pmos = [n for n in GROUP["load"] + GROUP["supply"] if n not in N_HALF]
    loads = mos_row(half, pmos, nets(pmos, "OUTP", "IBP", "VDD"), mirror_x + 1.6, axis_gap, gate_extend=(2.0, 0.3))
    ntap_y = taps(half, "ntap1", mirror_x - 1.2, loads.x1, loads.top + 0.4, "VDD", gap=2.0)
    rect(half, "nwell", mirror_x - 1.5, 0, loads.x1 + 0.5, ntap_y + 0.75)

    # FEEDBACK AND DRAIN RESISTORS
    resistors = interleave("feedback", "drain")
    heads = {n: ("OUTP", "FBP") if n in GROUP["feedback"] else ("OUTP", "VDD") for n in resistors}
    heads = {n: tuple(map(twin, h)) if n in N_HALF else h for n, h in heads.items()}
    res = res_row(half, resistors, heads, loads.x1 + 1.8, axis_gap + 0.6)

    # INPUT PAIR
    _, source_w, source_l, _ = SIZE["XRS"]
    source_x = res.x1 + 1.0
    pair_names = interleave("pair")
    pair = mos_row(half, pair_names, nets(pair_names, "OUTP", "INP", "S"), source_x + um(source_l) + 1.6,
                   axis_gap, dummy=dummy_of("pair"), gate_extend=(0.3, 1.2), gate_pitch=signal_pitch)

    # NEGCAP PAIR
    # Its source tracks may run on into the capacitor column, where the source trunks are.
    negcap_names = interleave("negcap")
    negcap = mos_row(half, negcap_names, nets(negcap_names, "OUTP", "OUTN", "SP"), pair.right + 1.5, axis_gap,
                     dummy=dummy_of("negcap"), extend=(0.3, 4.7), gate_extend=(1.2, 0.3), gate_pitch=signal_pitch)

    # MIRROR AND SOURCE RESISTOR ON THE AXIS
    mirror = GROUP["mirror"][0]
    xmb = mos_row(top, [mirror], {mirror: ("IBP", "IBP", "VDD")}, mirror_x, -um(SIZE[mirror][1]) / 2, diode=True,
                  mirrored=False, extend=(1.0, 0.3))
    xrs = place(top, SIZE["XRS"], source_x + um(source_l) + 0.4, -um(source_w) / 2, rotate=True)
    (s0, _, s1, _), (v0, _, v1, _) = sorted(xrs.on("m1"), reverse=True)
    reach = um(source_w) / 2 - 0.85
    for x0, x1 in ((s0, s1), (v0, v1)):
        rect(top, "m2", x0, -reach - 0.15, x1, reach + 0.15)
        for yv in (-reach, 0, reach):
            via(top, (x0 + x1) / 2, yv, "m1", "m2")
    common_x = pair.x0 + 1.0
    foot_x = (v0 + v1) / 2
    track(top, "S", (s0 + s1) / 2 - 0.2, common_x + 0.3, 0, 0.4)
    track(top, "FOOT", foot_x - 0.2, foot_x + 0.2, 0, 0.4)

    # ENABLE SWITCH
    # One finger group a half, in the free column over the source resistor, with its gate bar
    # towards the axis and its sources running up into a row of taps.
    switch = GROUP["switch"][0]
    switch_x = (v0 + s1) / 2 - active_width(SIZE[switch]) / 2
    enable = mos_row(half, [switch], nets([switch], "FOOT", "EN", "VSS"), switch_x, um(source_w) / 2 + 1.1,
                     gate_side=-1, rail=0.8)
    # The taps start at the active's edge rather than the row's, which keeps their implant 0.31 um from R_D's.
    switch_tap_y = taps(half, "ptap1", enable.left, enable.x1, enable.top + 0.5, "VSS", gap=0.5, joined=True)

    # NEGCAP CAPACITOR AND TAIL DIODE ON THE AXIS
    # The capacitor takes the column beyond the negcap pair, and the diode sits under its centre.
    c1_size = SIZE["XNC.XC1"]
    cap_w, cap_l = um(c1_size[1]), um(c1_size[2])
    cap_x = negcap.right + 1.9
    centre = cap_x + cap_w / 2
    diode = GROUP["diode"][0]
    xmd = mos_row(top, [diode], {diode: ("IBN", "IBN", "VSS")}, centre - active_width(SIZE[diode]) / 2,
                  -um(SIZE[diode][1]) / SIZE[diode][3] / 2, diode=True, mirrored=False)
    island = cap_l / 2 + 2.0

    # AXIS TAP
    # The tall tail rows put their taps more than 20 um from the diode, so a tap on the axis
    # beyond the capacitor column holds the latch-up distance. Its trunk reaches the tail taps.
    tap_x = max(xmd.x1, cap_x + cap_w + 0.6) + 0.5
    place(top, ("ptap1", "2u", "1u", None), tap_x, -0.5)
    for x_via in (tap_x + 0.5, tap_x + 1.5):
        via(top, x_via, 0, "m1", "m2", pads=False)
    track(top, "VSS", tap_x, tap_x + 2, 0, 0.6)
    right = tap_x + 2.6

    # NEGCAP TAILS
    # The tail row is centred on the core, and its rails span the wider of the two.
    tail_y = max(pair.top, negcap.top, res.top, ntap_y + 0.5, switch_tap_y + 0.6, island + 0.8) + 1.2
    tail_names = interleave("tail")
    tail_width = active_width(SIZE[tail_names[0]])
    tail_x = (right - tail_width) / 2
    overhang = (max(0.3, 0.3 - tail_x), max(0.3, right - tail_x - tail_width + 0.3))
    # Its sources run straight up into the taps, so that the long drain track has no VSS track beside
    # it, and its gate bar meets Metal2 only at the bias trunk.
    ibn_x = centre + 0.5
    tail = mos_row(half, tail_names, nets(tail_names, "SP", "IBN", "VSS"), tail_x, tail_y + 0.55, gate_side=-1,
                   extend=overhang, gate_extend=overhang, rail=0.8, gate_at=[ibn_x])
    ptap_y = taps(half, "ptap1", tail.x0, tail.x1, tail.top + 0.5, "VSS", gap=0.5, joined=True)

    top.add(gdstk.Reference(half))
    top.add(gdstk.Reference(half, x_reflection=True))

    # OUTPUTS
    # OUTP runs on Metal4 above the axis and OUTN below it. In each row one trunk a net takes its
    # drain and gate tracks to the bus.
    goal = {"OUTP": output_bus, "OUTN": -output_bus}
    bus("OUTP", output_bus)
    bus("OUTN", -output_bus)
    join("OUTP", loads.x1 - 0.3, loads.tracks["OUTP"], output_bus)
    for name, ((xn, yn), (xf, yf)) in res.heads.items():
        near, far = heads[name]
        join(near, xn - 0.25, yn, goal[near])
        if far == "VDD":
            join("VDD", xf, yf, ntap_y)

    # Each trunk sits between the taps of its net, so that its tracks stay short. In the negcap
    # row the drain of one device and the gate of the other share a net.
    pair_x = [x for _, x in pair.centres]
    negcap_x = [x for _, x in negcap.centres]
    for row, outp_x, outn_x in ((pair, pair_x[2], pair_x[3]), (negcap, negcap_x[1], negcap_x[2])):
        for net, x in (("OUTP", outp_x), ("OUTN", outn_x)):
            join(net, x, max(y for n, y in list(row.tracks.items()) + list(row.gates.items()) if n == net), goal[net])

    # INPUTS
    # The two input trunks cross the whole core, so they run two devices apart.
    input_x = pair_x[2] + 0.6
    input_step = pair_x[4] - input_x
    join("INP", input_x, pair.gates["INP"], -pair.gates["INN"], step=input_step)

    # NEGCAP SOURCES
    # Each source net has one trunk in the capacitor column, from the far pair row through the
    # near one to the tail's drain track. Under the bottom plate they couple mostly to SN and the diode.
    sp_x = cap_x + 1.5
    sn_x = sp_x + 1.0
    trunk("SP", sp_x, -negcap.tracks["SN"], tail.tracks["SP"])
    trunk("SN", sn_x, negcap.tracks["SN"], -tail.tracks["SP"])

    # SUPPLIES AND BIAS
    bus("VDD", ntap_y)
    bus("VDD", -ntap_y)
    trunk("VDD", xmb.x0 + 0.3, -ntap_y, ntap_y)
    for x in (loads.x0 + 0.3, loads.x1 - 1.0):
        join("VDD", x, loads.tracks["VDD"], ntap_y)
    ibp_x = (xmb.left + xmb.right) / 2
    trunk("IBP", ibp_x, -loads.gates["IBP"], loads.gates["IBP"])
    trunk("IBN", ibn_x, -tail.gates["IBN"], tail.gates["IBN"])
    trunk("S", common_x, -pair.tracks["S"], pair.tracks["S"])
    trunk("FOOT", foot_x, -enable.tracks["FOOT"], enable.tracks["FOOT"])
    enable_x = (enable.left + enable.right) / 2
    trunk("EN", enable_x, -enable.gates["EN"], enable.gates["EN"])
    dummy_x = (pair.right + negcap.left) / 2
    for x in (enable.right - 0.3, dummy_x, xmd.x1 - 0.3, tap_x + 1.0):
        trunk("VSS", x, -ptap_y, ptap_y)
    wire(top)

    # NEGCAP CAPACITOR
    # The top plate reaches SP through a TopMetal1 tongue and an island of Metal5 beyond the
    # bottom plate, which is SN.
    c1 = place(top, c1_size, cap_x, -cap_l / 2)
    (p0, q0, p1, q1), = c1.on("tm1")
    (m0, n0, m1, n1), = c1.on("m5")
    rect(top, "tm1", p0, q1 - 1.7, sp_x + 1.0, island + 0.8)
    rect(top, "m5", sp_x - 0.5, island - 0.5, sp_x + 0.5, island + 0.5)
    square(top, "tv1", sp_x, island, 0.42)
    via(top, sp_x, island, "m3", "m5")
    via(top, sn_x, n0 + 0.3, "m3", "m5")

    # PORTS
    label(top, "OUTP", "m4", loads.x1 - 0.3, output_bus)
    label(top, "OUTN", "m4", loads.x1 - 0.3, -output_bus)
    label(top, "INP", "m3", input_x, 0)
    label(top, "INN", "m3", input_x + input_step, 0)
    xf, yf = res.heads[GROUP["feedback"][0]][1]
    label(top, "FBP", "m2", xf, yf)
    label(top, "FBN", "m2", xf, -yf)
    label(top, "VDD", "m4", xmb.x0 + 0.3, ntap_y)
    label(top, "VSS", "m2", tail.x0 + 0.5, ptap_y)
    label(top, "IBP", "m3", ibp_x, 0)
    label(top, "IBN", "m3", ibn_x, 0)
    label(top, "EN", "m3", enable_x, 0)
    return top


if __name__ == "__main__":
    if sys.argv[1:] == ["--pcells"]:
        pcell_list()
    else:
        cell = build()
        library = gdstk.Library("tia")
        library.add(cell, *cell.dependencies(True))
        OUTPUT.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(OUTPUT)
