# Detector core layout

import math
import os
import subprocess
import sys

import gdstk

from layers import kit_layers

# Device sizes (w total in um, l in um, ng), as in ip/envdet.sp and ip/preamp.sp
ENVDET = {
    "xcdc": ("cmim", 31.6, 31.6, 1),
    "xmd": ("nmos", 30, 1, 6),
    "xrail": ("pmos", 0.8, 10, 1),
    "xpr": ("pmos", 1, 10, 1),
    "xms": ("nmos", 40, 10, 8),
    "xch": ("cmim", 25.8, 25.8, 1),
    "xsw": ("nmos", 0.3, 1, 1),
    "xcp": ("cmim", 25.8, 25.8, 1),
    "xmp": ("nmos", 0.5, 10, 1),
}
PREAMP = {
    "xm5": ("pmos", 20, 4, 20),
    "xm1": ("pmos", 10, 7.5, 2),
    "xm2": ("pmos", 10, 7.5, 2),
    "xm3a": ("nmos", 3.5, 10, 1),
    "xm3b": ("nmos", 8, 10, 2),
    "xm4a": ("nmos", 3.5, 10, 1),
    "xm4b": ("nmos", 8, 10, 2),
    "xcpole": ("cmim", 13.4, 13.4, 1),
    "xcpolem": ("cmim", 13.4, 13.4, 1),
}
PSEUDO_UNITS = 8
HOLD_UNITS = 6

# Wire pitches and clearances
TRUNK_PITCH = 1.2
SPINE_PITCH = 1.6
ZONE_GAP = 4.0
GAP = 1.2
EDGE = 4.0
CAP_GAP = 2.0

# Spines in the left channel, from the detector side inward; the right channel mirrors them.
# The detector's spines stay left of det and mir right of it, so trunks coming from the two
# columns never share a stretch of the channel. The detector's bias spines run down its outer
# side (OUTER_SPINES, from the rows outward) and the preamplifier's other spines over its own
# rows (INNER_SPINES, x in um).
GROUP_SPINES = ["xdet.gate", "xdet.rail"]
OUTER_SPINES = ["vss", "vdd", "vgb", "vpr", "vbn", "hold"]
INNER_SPINES = {"vss": 0.0, "xpre.tail": 2.0, "vdd": -2.0, "xpre.mid3": 4.0, "xpre.mid4": -4.0, "vbp": 6.0}
BUS = ["vbn", "vpr", "vgb", "vdd", "hold"]
MIRROR = {"det": "rep"}
INNER_NETS = {"hold"}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "gds")
LAYER = kit_layers()


def layer(name):
    return LAYER[name + ".drawing"] if "." not in name else LAYER[name]


def snap(value):
    return round(value / 0.005) * 0.005


def rect(shapes, name, x0, y0, x1, y1):
    number, datatype = layer(name)
    shapes.append(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                  layer=number, datatype=datatype))


def square(shapes, name, x, y, size):
    rect(shapes, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Block:
    """Shapes in local coordinates, with pins as (net, x, y, level)."""

    def __init__(self, name, shapes, pins, box):
        self.name, self.shapes, self.pins, self.box = name, shapes, pins, box

    def width(self):
        return self.box[2] - self.box[0]


# Draw kit devices
def pcell_name(kind, w, l, ng):
    return f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def make_pcells(variants):
    os.makedirs(os.path.join(BUILD, "pcells"), exist_ok=True)
    listing = os.path.join(BUILD, "pcells", "list.txt")
    with open(listing, "w") as handle:
        for kind, w, l, ng in sorted(variants):
            handle.write(f"{pcell_name(kind, w, l, ng)} {kind} {w:g} {l:g} {ng}\n")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "pcells.py"),
                    "-rd", f"spec={listing}", "-rd", f"out={os.path.join(BUILD, 'pcells')}"],
                   check=True, env=environment)


def pcell_shapes(kind, w, l, ng):
    library = gdstk.read_gds(os.path.join(BUILD, "pcells", pcell_name(kind, w, l, ng) + ".gds"),
                             unit=1e-6)
    cell = library.top_level()[0]
    text = layer("TEXT")
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) != text]


# Transistor with gate bar below and drain and source bars above
def mos(name, kind, w, l, ng, drain, gate, source, reach=None, flip=False, turn=False):
    shapes = pcell_shapes(kind, w, l, ng)
    finger = w / ng
    metal = layer("Metal1")
    poly = layer("GatPoly")
    strips = sorted({round(min(p[0] for p in polygon.points), 3) + 0.08 for polygon in shapes
                     if (polygon.layer, polygon.datatype) == metal})
    gates = sorted({(round(min(p[0] for p in polygon.points), 3), round(max(p[0] for p in polygon.points), 3))
                    for polygon in shapes if (polygon.layer, polygon.datatype) == poly})
    assert len(strips) == ng + 1 and len(gates) == ng, (name, strips, gates)

    # Contact each gate on a short poly tab and join the tabs on Metal1, to keep field poly small
    centres = [(left + right) / 2 for left, right in gates]
    for x in centres:
        rect(shapes, "GatPoly", x - 0.3, -0.70, x + 0.3, -0.18)
        square(shapes, "Cont", x, -0.44, 0.16)
    rect(shapes, "Metal1", centres[0] - 0.2, -0.60, centres[-1] + 0.2, -0.28)

    for index, x in enumerate(strips):
        top = finger + (0.70 if index % 2 else 1.40)
        via = finger + (0.55 if index % 2 else 1.25)
        rect(shapes, "Metal1", x - 0.08, 0, x + 0.08, top)
        square(shapes, "Metal1", x, via, 0.29)
        square(shapes, "Via1", x, via, 0.19)
    drains, sources = strips[1::2], strips[0::2]
    rect(shapes, "Metal2", drains[0] - 0.3, finger + 0.40, drains[-1] + 0.3, finger + 0.70)
    rect(shapes, "Metal2", sources[0] - 0.3, finger + 1.10, sources[-1] + 0.3, finger + 1.40)

    # Take the pins from the end that faces the channel
    if reach is None:
        picks = (centres[0], drains[0], sources[-1])
    else:
        last = -1 if (reach == "right") != flip else 0
        picks = (centres[last], drains[last], sources[last])
    pins = [(gate, picks[0], -0.44, "m1"), (drain, picks[1], finger + 0.55, "m2"),
            (source, picks[2], finger + 1.25, "m2")]
    # Turn a long device on its side, so its gate length runs up the row
    if turn:
        for polygon in shapes:
            polygon.rotate(math.pi / 2)
        pins = [(net, -y, x, level) for net, x, y, level in pins]
    if flip:
        for polygon in shapes:
            polygon.mirror((0, 0), (0, 1))
        pins = [(net, -x, y, level) for net, x, y, level in pins]
    (left, bottom), (right, top) = gdstk.Cell("box").add(*shapes).bounding_box()
    if not turn:
        bottom, top = -0.70, finger + 1.40
    return Block(name, shapes, pins, (left, bottom, right, top))


# MIM capacitor at (x0, y0) with TopMetal1 stubs from its plates to spines, in local coordinates
def cap(shapes, w, x0, y0, top_x, top_y, bottom_x, bottom_y):
    local = pcell_shapes("cmim", w, w, 1)
    if top_x is not None:
        if top_x > w:
            rect(local, "TopMetal1", w - 2.0, top_y - 0.9, top_x + 0.9, top_y + 0.9)
        else:
            rect(local, "TopMetal1", top_x - 0.9, top_y - 0.9, 2.0, top_y + 0.9)
        drop(local, top_x, top_y)
    if bottom_x is not None and bottom_x > w:
        rect(local, "Metal5", w + 0.5, bottom_y - 0.5, w + 3.3, bottom_y + 0.5)
        square(local, "TopVia1", w + 2.7, bottom_y, 0.42)
        rect(local, "TopMetal1", w + 1.8, bottom_y - 0.9, bottom_x + 0.9, bottom_y + 0.9)
        drop(local, bottom_x, bottom_y)
    elif bottom_x is not None:
        rect(local, "Metal5", -3.3, bottom_y - 0.5, -0.5, bottom_y + 0.5)
        square(local, "TopVia1", -2.7, bottom_y, 0.42)
        rect(local, "TopMetal1", bottom_x - 0.9, bottom_y - 0.9, -1.8, bottom_y + 0.9)
        drop(local, bottom_x, bottom_y)
    for polygon in local:
        shapes.append(polygon.translate(x0, y0))


# Land a TopMetal1 stub on a Metal5 spine
def drop(shapes, x, y):
    square(shapes, "TopVia1", x, y, 0.42)
    square(shapes, "Metal5", x, y, 0.62)


# Substrate and well taps
def tap(shapes, x0, y0, x1, y1, implant):
    rect(shapes, "Activ", x0, y0, x1, y1)
    if implant:
        rect(shapes, "pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    rect(shapes, "Metal1", x0, y0, x1, y1)
    for i in range(int((x1 - x0 - 0.46) / 0.5) + 1):
        for j in range(int((y1 - y0 - 0.46) / 0.5) + 1):
            square(shapes, "Cont", x0 + 0.23 + i * 0.5, y0 + 0.23 + j * 0.5, 0.16)


# Rise from a pin to Metal3
def riser(shapes, x, y, level):
    if level == "m1":
        square(shapes, "Via1", x, y, 0.19)
        square(shapes, "Metal2", x, y, 0.4)
    square(shapes, "Via2", x, y, 0.19)
    square(shapes, "Metal3", x, y, 0.4)


def stack(shapes, x, y):
    for via, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
        square(shapes, via, x, y, 0.19)
        square(shapes, metal, x, y, 0.4)


def mirror_net(net):
    if net.startswith("xdet."):
        return "xrep." + net[5:]
    return MIRROR.get(net, net)


# Band order that mirrors about the shared nets
def band_key(net):
    left = {"det": 0, "xdet.gate": 1, "xdet.rail": 2, "mir": 3}
    right = {"rep": 0, "xrep.gate": 1, "xrep.rail": 2, "out": 3}
    if net in left:
        return (0, left[net], net)
    if net in right:
        return (2, -right[net], net)
    return (1, 0, net)


# Detector rows, bottom to top, drawn as the left-hand group
def detector_rows():
    nodes = ["xdet.gate"] + [f"xdet.prs{k}" for k in range(1, PSEUDO_UNITS)] + ["vgb"]
    units = [(f"xdet.xpr{k + 1}", ENVDET["xpr"], (nodes[k], "vpr", nodes[k + 1])) for k in range(PSEUDO_UNITS)]
    half = PSEUDO_UNITS // 2

    # Pseudo-resistor chain in two rows, folded at the outer end, gate end next to the follower
    rows = [("p", "vgb", [unit + (True,) for unit in units[half:]]),
            ("p", "vgb", [unit + (False,) for unit in reversed(units[:half])])]

    # Hold sink chain and switch beside the follower, the switch next to its gate
    links = ["vss"] + [f"xdet.hs{k}" for k in range(HOLD_UNITS - 1, 0, -1)] + ["hold"]
    follower = [(f"xdet.xmp{HOLD_UNITS - k}", ENVDET["xmp"], (links[k + 1], "vbn", links[k]), False)
                for k in range(HOLD_UNITS)]
    follower.append(("xdet.xsw", ENVDET["xsw"], ("xdet.gate", "hold", "vgb"), False))
    follower.append(("xdet.xmd", ENVDET["xmd"], ("xdet.rail", "xdet.gate", "det"), False))

    # Follower, drain rail and sink
    rows.append(("n", None, follower))
    rows.append(("p", "vdd", [("xdet.xrail", ENVDET["xrail"], ("xdet.rail", "xdet.rail", "vdd"), False)]))
    rows.append(("n", None, [("xdet.xms", ENVDET["xms"], ("det", "vbn", "vss"), False)]))
    return rows


# Preamplifier rows, bottom to top, centred on the axis
def preamp_rows():
    rows = []

    # Mirror stacks in two rows, each stack on a diagonal
    def end_dummy(device):
        kind, w, l, ng = PREAMP[device]
        return ("dummy", (kind, w / ng, l, 1), ("vss", "vss", "vss"), "turn")

    dummy = end_dummy("xm3a")
    rows.append(("n", None, [dummy,
                             ("xpre.xm3a", PREAMP["xm3a"], ("mir", "mir", "xpre.mid3"), "turn"),
                             ("xpre.xm4a", PREAMP["xm4a"], ("out", "mir", "xpre.mid4"), "turn"),
                             dummy]))
    dummy = end_dummy("xm3b")
    rows.append(("n", None, [dummy,
                             ("xpre.xm4b", PREAMP["xm4b"], ("xpre.mid4", "mir", "vss"), "turn"),
                             ("xpre.xm3b", PREAMP["xm3b"], ("xpre.mid3", "mir", "vss"), "turn"),
                             dummy]))

    # Input pair, ABBA over BAAB, sharing the tail source's vdd well
    kind, w, l, ng = PREAMP["xm1"]
    unit = (kind, w / 4, l, 1) if ng < 4 else (kind, w / 4, l, ng // 4)
    a = ("xpre.xm1", unit, ("mir", "det", "xpre.tail"), "turn")
    b = ("xpre.xm2", unit, ("out", "rep", "xpre.tail"), "turn")
    dummy = ("dummy", (kind, unit[1] / unit[3], l, 1), ("vdd",) * 3, "turn")
    rows.append(("p", "vdd", [dummy, a, b, b, a, dummy]))
    rows.append(("p", "vdd", [dummy, b, a, a, b, dummy]))

    # Tail source, its fingers split over two rows
    kind, w, l, ng = PREAMP["xm5"]
    for fingers in (ng // 2, ng - ng // 2):
        half = (kind, w * fingers / ng, l, fingers)
        rows.append(("p", "vdd", [("xpre.xm5", half, ("xpre.tail", "vbp", "vdd"), False)]))
    return rows


def make_block(item, reach):
    name, (device, w, l, ng), nets, flip = item
    return mos(name, device, w, l, ng, *nets, reach=reach, flip=flip is True, turn=flip == "turn")


def variants_of(rows):
    return {tuple(item[1]) for _, _, items in rows for item in items}


# Place rows upward from y, aligned to one side or centred on x = 0
def place(rows, y, align, anchor, reach):
    shapes, pins, bands, wells, ties, spans = [], [], [], [], [], []
    previous_well = None
    for kind, well, items in rows:
        if well is None or well != previous_well:
            ties.append(y)
            y += 1.8
        if well and well != previous_well:
            y += 1.6
        elif well:
            y += 1.6
        previous_well = well
        blocks = [make_block(item, reach) for item in items]
        width = sum(block.width() for block in blocks) + GAP * (len(blocks) - 1)
        x = {"right": anchor - width, "left": anchor, "centre": -width / 2}[align]
        start = x
        bottom = y - min(block.box[1] for block in blocks)
        top = bottom
        band = len(bands)
        for block in blocks:
            dx = x - block.box[0]
            for polygon in block.shapes:
                shapes.append(polygon.copy().translate(dx, bottom))
            for net, px, py, level in block.pins:
                pins.append((band, net, px + dx, py + bottom, level))
            top = max(top, bottom + block.box[3])
            x += block.width() + GAP
        end = x - GAP
        spans.append((start, end))
        # Well tap under the row, its pin beyond the row's end to keep clear of the device pins
        if well:
            low, high = (start - 0.3, end + 1.3) if reach == "right" else (start - 1.3, end + 0.3)
            tap(shapes, low, y - 1.6, high, y - 1.0, False)
            pins.append((band, well, high - 0.4 if reach == "right" else low + 0.4, y - 1.3, "m1"))
            wells.append([well, low - 0.3, y - 2.0, high + 0.3, top + 0.5])
        band_nets = sorted({pin[1] for pin in pins if pin[0] == band}, key=band_key)
        base = top + 1.2
        bands.append({net: snap(base + TRUNK_PITCH * k) for k, net in enumerate(band_nets)})
        y = base + TRUNK_PITCH * len(band_nets) + 0.6

    # Merge wells that share a net and follow each other
    merged = []
    for well in wells:
        if merged and merged[-1][0] == well[0]:
            last = merged[-1]
            merged[-1] = [well[0], min(last[1], well[1]), last[2], max(last[3], well[3]), well[4]]
        else:
            merged.append(well)
    for _, x0, y0, x1, y1 in merged:
        rect(shapes, "NWell", x0, y0, x1, y1)
    return {"shapes": shapes, "pins": pins, "bands": bands, "ties": ties, "spans": spans, "top": y}


# Join two-pin inner nets on Metal3 with one bend
def jumpers(shapes, pins, keep):
    count = {}
    for _, net, *_ in pins:
        count[net] = count.get(net, 0) + 1
    local = {net for net, number in count.items() if number == 2 and net not in keep}
    for net in sorted(local):
        (_, _, xa, ya, la), (_, _, xb, yb, lb) = sorted((pin for pin in pins if pin[1] == net),
                                                        key=lambda pin: pin[3])
        riser(shapes, xa, ya, la)
        riser(shapes, xb, yb, lb)
        rect(shapes, "Metal3", xa - 0.15, ya - 0.15, xa + 0.15, yb + 0.15)
        rect(shapes, "Metal3", min(xa, xb) - 0.15, yb - 0.15, max(xa, xb) + 0.15, yb + 0.15)
    return local


# Draw pins up to their trunks and the trunks out to the spines
def route(shapes, placed, spines, skip, reach, labels, labelled):
    pins, bands = placed["pins"], placed["bands"]
    for band, net, x, start, level in pins:
        if net in skip:
            continue
        trunk = bands[band][net]
        riser(shapes, x, start, level)
        rect(shapes, "Metal3", x - 0.15, start - 0.2, x + 0.15, trunk + 0.2)
        square(shapes, "Via3", x, trunk, 0.19)
        rect(shapes, "Metal4", x - 0.2, trunk - 0.15, x + 0.2, trunk + 0.15)

    for index, band in enumerate(bands):
        for net, trunk in band.items():
            if net in skip:
                continue
            xs = [pin[2] for pin in pins if pin[0] == index and pin[1] == net]
            ends = [x for x in spines.get(net, {}).keys()]
            x0, x1 = min(xs + ends), max(xs + ends)
            if x1 - x0 < 1.0:
                x0, x1 = (x0 - 0.5, x1 + 0.5) if ends else (x0, x0 + 1.0)
            rect(shapes, "Metal4", x0 - 0.2, trunk - 0.15, x1 + 0.2, trunk + 0.15)
            for x in ends:
                square(shapes, "Via4", x, trunk, 0.19)
                square(shapes, "Metal5", x, trunk, 0.4)
                spines[net][x].append(trunk)
            if labels and "." not in net and net not in labelled | INNER_NETS:
                labelled.add(net)
                spot = x0 if reach != "left" else x1
                label(shapes, net, "Metal4", spot, trunk)


def label(shapes, net, metal, x, y):
    rect(shapes, metal + ".pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    number, datatype = layer(metal + ".pin")
    shapes.append(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=datatype))


def draw_spines(shapes, spines):
    for net, places in spines.items():
        for x, ys in places.items():
            if ys:
                rect(shapes, "Metal5", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)


def main():
    group = detector_rows()
    pre = preamp_rows()
    cap_sizes = {ENVDET["xcdc"][1], ENVDET["xch"][1], ENVDET["xcp"][1], PREAMP["xcpole"][1]}
    make_pcells(variants_of(group) | variants_of(pre) | {("cmim", w, w, 1) for w in cap_sizes})

    # Spine positions in the left channel
    trial = place(pre, 0.0, "centre", 0.0, None)
    inner = min(min(p[0] for p in polygon.points) for polygon in trial["shapes"])
    mir_x = snap(inner - 1.5)
    det_x = snap(mir_x - ZONE_GAP)
    shield_x = snap(det_x - SPINE_PITCH)
    group_x = {net: snap(shield_x - SPINE_PITCH * (len(GROUP_SPINES) - k))
               for k, net in enumerate(GROUP_SPINES)}
    group_edge = min(group_x.values()) - 1.5

    # DC block at the foot of the group, its top plate on the gate spine
    floor = EDGE + 1.0
    hold = ENVDET["xch"][1]
    block = ENVDET["xcdc"][1]
    block_y = floor + 0.6
    block_x = group_edge - block - 2.5
    gate_y = block_y + block - 2.0
    rfin_y = gate_y - 4.0

    # Detector rows above it, hold capacitor on top
    placed = place(group, block_y + block + 0.6 + CAP_GAP, "right", group_edge, "right")
    shapes = placed["shapes"]
    left_edge = min(min(p[0] for p in polygon.points) for polygon in shapes)
    hold_x = group_edge - hold - 2.5
    hold_y = placed["top"] + 0.6 + CAP_GAP
    top_y = hold_y + 2.0
    hold_bottom_y = hold_y + 1.5
    outer_x = {net: snap(left_edge - 1.5 - SPINE_PITCH * k) for k, net in enumerate(OUTER_SPINES)}
    group_x.update(outer_x)
    outer = min(outer_x.values()) - 2.0
    cap(shapes, hold, hold_x, hold_y, det_x - hold_x, top_y - hold_y,
        group_x["vss"] - hold_x, hold_bottom_y - hold_y)

    # Hold-node capacitor beside the hold capacitor, clear of its vss stub, both plates out to the left
    couple = ENVDET["xcp"][1]
    couple_x = hold_x - couple - 6.0
    couple_y = hold_bottom_y + 2.7
    couple_top_y = couple_y + couple - 4.0
    couple_bottom_y = couple_y + 4.0
    cap(shapes, couple, couple_x, couple_y, group_x["hold"] - couple_x, couple_top_y - couple_y,
        group_x["vdd"] - couple_x, couple_bottom_y - couple_y)
    cap(shapes, block, block_x, block_y, group_x["xdet.gate"] - block_x, gate_y - block_y,
        outer - block_x, rfin_y - block_y)
    bands = placed["bands"]

    spines = {net: {x: []} for net, x in group_x.items()}
    spines["det"] = {det_x: [top_y]}
    spines["vss"][group_x["vss"]].append(hold_bottom_y)
    spines["xdet.gate"][group_x["xdet.gate"]].append(gate_y)
    spines["hold"][group_x["hold"]].append(couple_top_y)
    spines["vdd"][group_x["vdd"]].append(couple_bottom_y)

    # Chain links, trunks and ties of the group
    local = jumpers(shapes, placed["pins"], set(spines) | {"rfin"})
    group_labels = set()
    route(shapes, placed, spines, local, "right", True, group_labels)
    for y in placed["ties"]:
        tap(shapes, group_x["vss"] - 0.3, y, group_edge, y + 0.6, True)
        stack(shapes, group_x["vss"], y + 0.3)
        spines["vss"][group_x["vss"]].append(y + 0.3)
    group_top = max(max(band.values()) for band in bands)

    # Preamplifier, its first pair band level with the follower's det trunk
    pole = PREAMP["xcpole"][1]
    first_pair = next(index for index, band in enumerate(trial["bands"]) if "det" in band)
    follower = next(band["det"] for band in bands if "xdet.rail" in band and "det" in band)
    start = max(floor + pole + 2.2, follower - trial["bands"][first_pair]["det"])
    pre_placed = place(pre, snap(start), "centre", 0.0, None)
    pole_y = snap(start - pole - 1.6)
    pre_top = max(max(band.values()) for band in pre_placed["bands"])
    bus_y = snap(max(group_top, pre_top, hold_y + hold + 0.6, couple_y + couple + 0.6) + 2.0)
    bus = {net: snap(bus_y + TRUNK_PITCH * k) for k, net in enumerate(BUS)}
    for net in BUS:
        spines[net][group_x[net]].append(bus[net])
    spines["vss"][group_x["vss"]].append(EDGE - 0.5)
    stack(shapes, group_x["vss"], EDGE - 0.5)

    # det reaches the lower pair row from the channel and the upper one over a spine beside the pair
    pair_rows = [index for index, band in enumerate(pre_placed["bands"]) if "det" in band]
    pair_x = snap(min(pre_placed["spans"][index][0] for index in pair_rows) - 3.0)
    jog = {1: pre_placed["bands"][pair_rows[0]]["det"], -1: pre_placed["bands"][pair_rows[0]]["rep"]}
    spines["det"][det_x] += list(jog.values())
    # Shield the gate from the preamplifier's outputs with a vss line down the channel.
    # Without it the replica gate picked up 0.36 fF from out, which the gain turns into
    # a replica share of -39 dB.
    shield_top = max(max(ys) for ys in spines["xdet.gate"].values()) + 2.0
    rect(shapes, "Metal5", shield_x - 0.2, EDGE - 0.7, shield_x + 0.2, shield_top)
    stack(shapes, shield_x, EDGE - 0.5)

    draw_spines(shapes, spines)
    labels = [shape for shape in shapes if isinstance(shape, gdstk.Label)]
    polygons = [shape for shape in shapes if not isinstance(shape, gdstk.Label)]

    # Replica group as the mirror image
    everything = list(shapes)
    for polygon in polygons:
        everything.append(polygon.copy().mirror((0, 0), (0, 1)))
    for text in labels:
        twin = mirror_net(text.text)
        if twin != text.text:
            x, y = text.origin
            everything.append(gdstk.Label(twin, (-x, y), layer=text.layer, texttype=text.texttype))
    shapes = everything

    # rfin leaves on the left, the replica's DC block reaches the ring on the right
    rfin_x = outer
    square(shapes, "Via4", rfin_x, rfin_y, 0.19)
    square(shapes, "Metal4", rfin_x, rfin_y, 0.4)
    label(shapes, "rfin", "Metal4", rfin_x, rfin_y)
    group_labels.add("rfin")

    # Preamplifier spines, and the jogs that bring det and rep in from the channels
    pre_spines = {net: {x: []} for net, x in INNER_SPINES.items()}
    pre_spines["mir"] = {mir_x: []}
    pre_spines["out"] = {-mir_x: []}
    pre_spines["det"] = {pair_x: []}
    pre_spines["rep"] = {-pair_x: []}
    for sign in (1, -1):
        low, high = sorted((sign * det_x, sign * pair_x))
        rect(shapes, "Metal4", low - 0.2, jog[sign] - 0.15, high + 0.2, jog[sign] + 0.15)
        for x in (det_x, pair_x):
            square(shapes, "Via4", sign * x, jog[sign], 0.19)
            square(shapes, "Metal5", sign * x, jog[sign], 0.4)

    # Pole capacitors, out on the right and its mirror mir on the left
    pre_edge = -inner
    right_cap = []
    x0 = pre_edge - pole - 3.0
    cap(right_cap, pole, x0, pole_y, -mir_x - x0, 2.0, INNER_SPINES["vss"] - x0, 7.0)
    shapes += right_cap
    shapes += [polygon.copy().mirror((0, 0), (0, 1)) for polygon in right_cap]
    pre_spines["mir"][mir_x].append(pole_y + 2.0)
    pre_spines["out"][-mir_x].append(pole_y + 2.0)
    vss_x = INNER_SPINES["vss"]
    pre_spines["vss"][vss_x] += [pole_y + 7.0, EDGE - 0.5]
    stack(shapes, vss_x, EDGE - 0.5)

    # Preamplifier trunks and ties
    group_labels.add("rep")
    route(shapes, pre_placed, pre_spines, set(), None, True, group_labels)
    for y in pre_placed["ties"]:
        tap(shapes, inner - 0.5, y, -inner + 0.5, y + 0.6, True)
        stack(shapes, vss_x, y + 0.3)
        pre_spines["vss"][vss_x].append(y + 0.3)
    vdd_x = INNER_SPINES["vdd"]
    pre_spines["vdd"][vdd_x].append(bus["vdd"])
    square(shapes, "Via4", vdd_x, bus["vdd"], 0.19)
    square(shapes, "Metal5", vdd_x, bus["vdd"], 0.4)
    draw_spines(shapes, pre_spines)
    shapes += pre_placed["shapes"]

    # Bias bus across the top, between the detector spines
    for net, y in bus.items():
        x = group_x[net]
        rect(shapes, "Metal4", x - 0.2, y - 0.15, -x + 0.2, y + 0.15)
        for end in (x, -x):
            square(shapes, "Via4", end, y, 0.19)
            square(shapes, "Metal5", end, y, 0.4)

    # Core extent
    body = [shape for shape in shapes if not isinstance(shape, gdstk.Label)]
    x_low = min(min(point[0] for point in shape.points) for shape in body)
    x_high = max(max(point[0] for point in shape.points) for shape in body)
    y_high = max(max(point[1] for point in shape.points) for shape in body)
    ring = snap(max(-x_low, x_high) + 1.5)
    height = snap(y_high + 1.5)

    # Take the replica's DC block bottom plate over to the ring
    square(shapes, "Via4", -rfin_x, rfin_y, 0.19)
    rect(shapes, "Metal4", -rfin_x - 0.2, rfin_y - 0.2, ring + 0.7, rfin_y + 0.2)
    for via, metal in (("Via3", "Metal3"), ("Via2", "Metal2"), ("Via1", None)):
        square(shapes, via, ring + 0.5, rfin_y, 0.19)
        if metal:
            square(shapes, metal, ring + 0.5, rfin_y, 0.4)

    # Guard ring
    tap(shapes, -ring - 1.0, EDGE - 1.0, ring + 1.0, EDGE, True)
    tap(shapes, -ring - 1.0, height, ring + 1.0, height + 1.0, True)
    tap(shapes, -ring - 1.0, EDGE, -ring, height, True)
    tap(shapes, ring, EDGE, ring + 1.0, height, True)

    library = gdstk.Library("instar", unit=1e-6, precision=1e-9)
    cell = library.new_cell("core")
    for shape in shapes:
        cell.add(shape)
    os.makedirs(BUILD, exist_ok=True)
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(BUILD, "core.gds")
    library.write_gds(target)
    print(f"core: {2 * ring + 2.0:.1f} x {height + 1.0 - (EDGE - 1.0):.1f} um, wrote {target}")


if __name__ == "__main__":
    main()
