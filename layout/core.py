# Detector core layout

import os
import subprocess
import sys

import gdstk

from layers import kit_layers

# Device sizes (w total in um, l in um, ng), as in ip/envdet.sp and ip/preamp.sp
ENVDET = {
    "xcdc": ("cmim", 31.6, 31.6, 1),
    "xmd": ("nmos", 30, 1, 6),
    "xrail": ("pmos", 0.4, 10, 1),
    "xpr": ("pmos", 1, 10, 1),
    "xms": ("nmos", 20, 10, 4),
    "xch": ("cmim", 25.8, 25.8, 1),
}
PREAMP = {
    "xm5": ("pmos", 10, 4, 10),
    "xm1": ("pmos", 8, 7.5, 2),
    "xm2": ("pmos", 8, 7.5, 2),
    "xm3a": ("nmos", 6.5, 10, 1),
    "xm3b": ("nmos", 6.5, 10, 1),
    "xm4a": ("nmos", 6.5, 10, 1),
    "xm4b": ("nmos", 6.5, 10, 1),
    "xcpole": ("cmim", 9, 9, 1),
    "xcpolem": ("cmim", 9, 9, 1),
}
PSEUDO_UNITS = 8

# Wire pitches, wide enough to keep det, rep and the gates apart
TRUNK_PITCH = 1.6
SPINE_PITCH = 2.5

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
def mos(name, kind, w, l, ng, drain, gate, source):
    shapes = pcell_shapes(kind, w, l, ng)
    finger = w / ng
    metal = layer("Metal1")
    poly = layer("GatPoly")
    strips = sorted({round(min(p[0] for p in polygon.points), 3) + 0.08 for polygon in shapes
                     if (polygon.layer, polygon.datatype) == metal})
    gates = sorted({(round(min(p[0] for p in polygon.points), 3), round(max(p[0] for p in polygon.points), 3))
                    for polygon in shapes if (polygon.layer, polygon.datatype) == poly})
    assert len(strips) == ng + 1 and len(gates) == ng, (name, strips, gates)

    rect(shapes, "GatPoly", gates[0][0], -0.70, gates[-1][1], -0.18)
    centres = [(left + right) / 2 for left, right in gates]
    for x in centres:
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

    pins = [(gate, centres[0], -0.44, "m1"), (drain, drains[0], finger + 0.55, "m2"),
            (source, sources[-1], finger + 1.25, "m2")]
    left = min(min(p[0] for p in polygon.points) for polygon in shapes)
    right = max(max(p[0] for p in polygon.points) for polygon in shapes)
    return Block(name, shapes, pins, (left, -0.70, right, finger + 1.40))


# MIM capacitor with its plates brought out above
def cap(name, w, top, bottom):
    shapes = pcell_shapes("cmim", w, w, 1)
    rect(shapes, "TopMetal1", 1.0, w - 1.0, 2.8, w + 0.9)
    rect(shapes, "Metal5", w - 1.6, w, w - 0.6, w + 0.9)
    pins = [(top, 1.9, w + 0.9, "tm1"), (bottom, w - 1.1, w + 0.9, "m5")]
    return Block(name, shapes, pins, (-0.6, -0.6, w + 0.6, w + 0.9))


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


def sizes(table, key):
    kind, w, l, ng = table[key]
    return kind, w, l, ng


def interleave(first, second):
    return [item for pair in zip(first, second) for item in pair]


# Rows, bottom to top
def build_rows():
    rows = []

    # Follower pair, interdigitated
    kind, w, l, ng = sizes(ENVDET, "xmd")
    unit = (kind, w / ng, l, 1)
    det = [("xdet.xmd", unit, ("xdet.rail", "xdet.gate", "det")) for _ in range(ng)]
    rep = [("xrep.xmd", unit, ("xrep.rail", "xrep.gate", "rep")) for _ in range(ng)]
    dummy = ("dummy", unit, ("vss", "vss", "vss"))
    rows.append(("n", None, [dummy] + interleave(det, rep) + [dummy]))

    # Sinks, interdigitated
    kind, w, l, ng = sizes(ENVDET, "xms")
    unit = (kind, w / ng, l, 1)
    det = [("xdet.xms", unit, ("det", "vbn", "vss")) for _ in range(ng)]
    rep = [("xrep.xms", unit, ("rep", "vbn", "vss")) for _ in range(ng)]
    dummy = ("dummy", unit, ("vss", "vss", "vss"))
    rows.append(("n", None, [dummy] + interleave(det, rep) + [dummy]))

    # Mirror stacks, ABBA
    kind, w, l, ng = sizes(PREAMP, "xm3a")
    dummy = ("dummy", (kind, w / ng, l, 1), ("vss", "vss", "vss"))
    mirror = [("xpre.xm3a", PREAMP["xm3a"], ("mir", "mir", "xpre.mid3")),
              ("xpre.xm4a", PREAMP["xm4a"], ("out", "mir", "xpre.mid4")),
              ("xpre.xm4b", PREAMP["xm4b"], ("xpre.mid4", "mir", "vss")),
              ("xpre.xm3b", PREAMP["xm3b"], ("xpre.mid3", "mir", "vss"))]
    rows.append(("n", None, [dummy] + mirror + [dummy]))

    # Input pair, ABBA over BAAB, in the tail well
    kind, w, l, ng = sizes(PREAMP, "xm1")
    unit = (kind, w / 4, l, 1) if ng < 4 else (kind, w / 4, l, ng // 4)
    a = ("xpre.xm1", unit, ("mir", "det", "xpre.tail"))
    b = ("xpre.xm2", unit, ("out", "rep", "xpre.tail"))
    dummy = ("dummy", (kind, unit[1] / unit[3], l, 1), ("xpre.tail",) * 3)
    rows.append(("p", "xpre.tail", [dummy, a, b, b, a, dummy]))
    rows.append(("p", "xpre.tail", [dummy, b, a, a, b, dummy]))

    # Tail and drain rails in the vdd well
    rows.append(("p", "vdd", [("xdet.xrail", ENVDET["xrail"], ("xdet.rail", "xdet.rail", "vdd")),
                              ("xpre.xm5", PREAMP["xm5"], ("xpre.tail", "vbp", "vdd")),
                              ("xrep.xrail", ENVDET["xrail"], ("xrep.rail", "xrep.rail", "vdd"))]))

    # Pseudo-resistor chains in the vgb well
    for side in ("xdet", "xrep"):
        nodes = [f"{side}.gate"] + [f"{side}.prs{k}" for k in range(1, PSEUDO_UNITS)] + ["vgb"]
        chain = [(f"{side}.xpr{k + 1}", ENVDET["xpr"], (nodes[k], "vpr", nodes[k + 1]))
                 for k in range(PSEUDO_UNITS)]
        rows.append(("p", "vgb", chain))

    # Capacitors, one row a side
    rows.append(("c", None, [("xdet.xcdc", ENVDET["xcdc"], ("rfin", "xdet.gate")),
                             ("xdet.xch", ENVDET["xch"], ("det", "vss")),
                             ("xpre.xcpole", PREAMP["xcpole"], ("out", "vss"))]))
    rows.append(("c", None, [("xrep.xcdc", ENVDET["xcdc"], ("vss", "xrep.gate")),
                             ("xrep.xch", ENVDET["xch"], ("rep", "vss")),
                             ("xpre.xcpolem", PREAMP["xcpolem"], ("mir", "vss"))]))
    return rows


def main():
    rows = build_rows()

    # Draw every device variant once
    variants = set()
    for _, _, items in rows:
        for _, (kind, w, l, ng), _ in items:
            variants.add((kind, w, l, ng) if kind != "cmim" else (kind, w, w, 1))
    make_pcells(variants)

    shapes = []
    pins = []
    gap = 1.2
    edge = 4.0
    y = edge + 2.0
    bands = []
    wells = []
    ties = []

    # Place rows and their routing bands
    for kind, well, items in rows:
        if kind == "n":
            ties.append(y)
            y += 0.6 + 1.2
        if well:
            y += 1.6
        blocks = []
        for name, (device, w, l, ng), nets in items:
            if device == "cmim":
                blocks.append(cap(name, w, *nets))
            else:
                blocks.append(mos(name, device, w, l, ng, *nets))
        x = edge + 2.0
        bottom = y - min(block.box[1] for block in blocks)
        top = bottom
        row_shapes = []
        for block in blocks:
            dx = x - block.box[0]
            dy = bottom
            for polygon in block.shapes:
                row_shapes.append(polygon.copy().translate(dx, dy))
            for net, px, py, level in block.pins:
                pins.append((len(bands), net, px + dx, py + dy, level))
            top = max(top, dy + block.box[3])
            x += block.width() + gap
        shapes += row_shapes
        if well:
            tap(shapes, edge + 1.5, y - 1.6, x - gap, y - 1.0, False)
            pins.append((len(bands), well, edge + 1.9, y - 1.3, "m1"))
            wells.append((well, edge + 1.2, y - 2.0, x - gap + 0.8, top + 0.5))
        nets = sorted({pin[1] for pin in pins if pin[0] == len(bands)})
        base = top + (1.2 if kind != "c" else 1.6)
        bands.append({net: snap(base + TRUNK_PITCH * k) for k, net in enumerate(nets)})
        y = base + TRUNK_PITCH * len(nets) + 1.0
    height = y + 1.0

    # Merge wells that share a net and touch
    merged = []
    for well in wells:
        if merged and merged[-1][0] == well[0]:
            last = merged[-1]
            merged[-1] = (well[0], min(last[1], well[1]), last[2], max(last[3], well[3]), well[4])
        else:
            merged.append(well)
    for net, x0, y0, x1, y1 in merged:
        rect(shapes, "NWell", x0, y0, x1, y1)

    # Give nets that span bands a Metal5 spine on the right
    right = max(max(p[0] for p in polygon.points) for polygon in shapes) + 2.0
    use = {}
    for band, net, *_ in pins:
        use.setdefault(net, set()).add(band)
    if "vss" in use:
        use["vss"].add(-1)
    spine = {}
    for net in sorted(use, key=lambda name: (name.split(".")[-1], name)):
        if len(use[net]) > 1:
            spine[net] = snap(right + SPINE_PITCH * len(spine))

    # Draw pins up to their trunks
    for band, net, x, start, level in pins:
        trunk = bands[band][net]
        if level in ("m1", "m2"):
            riser(shapes, x, start, level)
            rect(shapes, "Metal3", x - 0.15, start - 0.2, x + 0.15, trunk + 0.2)
            square(shapes, "Via3", x, trunk, 0.19)
            rect(shapes, "Metal4", x - 0.2, trunk - 0.15, x + 0.2, trunk + 0.15)
        elif level == "m5":
            rect(shapes, "Metal5", x - 0.5, start - 0.1, x + 0.5, trunk + 0.3)
            square(shapes, "Via4", x, trunk, 0.19)
        else:
            rect(shapes, "TopMetal1", x - 0.9, start - 0.1, x + 0.9, trunk + 0.9)
            square(shapes, "TopVia1", x, trunk, 0.42)
            square(shapes, "Metal5", x, trunk, 0.62)
            square(shapes, "Via4", x, trunk, 0.19)

    # Draw trunks on Metal4
    labelled = set()
    for index, band in enumerate(bands):
        for net, trunk in band.items():
            xs = [pin[2] for pin in pins if pin[0] == index and pin[1] == net]
            x1 = spine.get(net, max(max(xs), min(xs) + 1.0))
            rect(shapes, "Metal4", min(xs) - 0.2, trunk - 0.15, x1 + 0.2, trunk + 0.15)
            if net in spine:
                square(shapes, "Via4", x1, trunk, 0.19)
                square(shapes, "Metal5", x1, trunk, 0.4)
            if "." not in net and net not in labelled:
                labelled.add(net)
                rect(shapes, "Metal4.pin", min(xs) - 0.15, trunk - 0.15, min(xs) + 0.15, trunk + 0.15)
                number, datatype = layer("Metal4.pin")
                shapes.append(gdstk.Label(net, (snap(min(xs)), trunk), layer=number,
                                          texttype=datatype))
    for net, x in spine.items():
        ys = [bands[band][net] for band in use[net] if band >= 0]
        rect(shapes, "Metal5", x - 0.18, min(ys) - 0.2, x + 0.18, max(ys) + 0.2)

    # Guard ring with substrate ties across the core
    width = spine and max(spine.values()) + 2.0 or right
    tap(shapes, edge - 1.0, edge - 1.0, width + 1.0, edge, True)
    tap(shapes, edge - 1.0, height, width + 1.0, height + 1.0, True)
    tap(shapes, edge - 1.0, edge, edge, height, True)
    tap(shapes, width, edge, width + 1.0, height, True)
    for level in ties:
        tap(shapes, edge, level, width, level + 0.6, True)

    # Tie vss to the ring through the spine
    if "vss" in spine:
        x = spine["vss"]
        stack(shapes, x, edge - 0.5)
        low = min(bands[band]["vss"] for band in use["vss"] if band >= 0)
        rect(shapes, "Metal5", x - 0.18, edge - 0.7, x + 0.18, low)

    library = gdstk.Library("instar", unit=1e-6, precision=1e-9)
    cell = library.new_cell("core")
    for shape in shapes:
        if isinstance(shape, gdstk.Label):
            cell.add(shape)
        else:
            cell.add(shape)
    os.makedirs(BUILD, exist_ok=True)
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(BUILD, "core.gds")
    library.write_gds(target)
    print(f"core: {len(pins)} pins in {len(bands)} bands, {len(spine)} spines, "
          f"{width + 1.0 - edge + 1.0:.1f} x {height + 1.0 - edge + 1.0:.1f} um, wrote {target}")


if __name__ == "__main__":
    main()
