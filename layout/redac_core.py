# Layout of the drawn core

import os
import re
import sys
from pathlib import Path

if not os.environ.get("PDK_ROOT"):
    sys.exit("error: PDK_ROOT is not set, so the kit's PCells cannot be found")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/redac_core.gds"
TOP = "redac_core"

# Every device size is read from the schematics, so that a resized device needs no edit here.
CHILDREN = {"redac_driver": "cells/redac_driver.sp", "redac_rc": "cells/redac_rc.sp",
            "redac_comparator": "cells/redac_comparator.sp", "redac_core": "cells/redac_core.sp"}

# GDS layers
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = (30, 25)

# wiring pitch and sizes, in um
WIRE = 0.24          # stubs and tracks on Metal2 to Metal4
TRACK_PITCH = 0.5
VIA_SIZE = 0.19
PAD = (0.26, 0.40)   # Metal1 under a Via1
UPPER_PAD = (0.24, 0.62)
GATE_X = -0.55       # gate contact, left of the first finger
GATE_Y = -0.325
DRAIN_Y = -0.9       # Via1 on the outer source and drain strips
LEVEL_STEP = 0.9     # the inner strips' Via1, further from the gates
UPPER_MARGIN = 1.0   # from the upper row's lowest via to the first track
LOWER_MARGIN = 3.6   # from the last track to the lower row's edge, clear of the capacitor straps
ITEM_GAP = 1.0
TAP_SPAN = 14.0      # most width of devices between substrate or well ties
BAND_GAP = 6.0
WELL_MARGIN = 0.8
WELL_BREAK = 5.5     # between resistors on different bodies, room for the well and its tie
SPINE_GAP = 2.0

# Nets of the RC network keep their distance from every other wire. Their trunks stand last in
# the spine, r16 between the two supplies and RCN outermost, because the clock's trunk beside r16
# put a 0.5 mV ripple on RCN at every clock edge.
QUIET = {"drv", "rcn", "xrc_r16"}
QUIET_GAP = 1.5

# Rows of each band: the upper row faces down onto the channel and the lower row faces up.
# Each register of the driver has a band of its own, all four alike, so that they keep equal delays,
# and the gate stages sit between the registers of the high side and the end switch.
DRIVER_BANDS = [("xckb", "xckp", "xdn"), ("xenm", "xens", "xenqb"), ("xdlm", "xdls", "xdlqb"),
                ("xdhm", "xdhs", "xdhqb"), (), ("xcnm", "xcns", "xcnqb")]

# Tracks of each band's channel from the top: the nets of the upper row nearest it, those of the
# lower row nearest that.
DRIVER_TRACKS = [
    ["avdd", "ck", "xdrv_ckb", "xdrv_ckp", "d", "xdrv_dn", "vss"],
    ["avdd", "xdrv_ckp", "xdrv_en_ma", "en", "xdrv_en_mb", "xdrv_ckb", "xdrv_en_mc", "xdrv_en_sa", "xdrv_en_sb",
     "xdrv_en_sc", "xdrv_en_qb", "vss"],
    ["avdd", "xdrv_ckp", "xdrv_dl_ma", "xdrv_dn", "xdrv_dl_mb", "xdrv_ckb", "xdrv_dl_mc", "xdrv_dl_sa", "xdrv_dl_sb",
     "xdrv_dl_sc", "xdrv_dl_qb", "vss"],
    ["avdd", "xdrv_ckp", "xdrv_dh_ma", "d", "xdrv_dh_mb", "xdrv_ckb", "xdrv_dh_mc", "xdrv_dh_sa", "xdrv_dh_sb",
     "xdrv_dh_sc", "xdrv_dh_qb", "vss"],
    ["avdd", "xdrv_hi_x", "xdrv_lo_x", "xdrv_end_x", "xdrv_en_qb", "xdrv_dh_qb", "xdrv_hi_b", "xdrv_dl_qb", "xdrv_lo_b",
     "xdrv_cn_qb", "xdrv_end_b", "xdrv_hi_a", "xdrv_lo_a", "xdrv_end_a", "end", "xdrv_gate_hi", "xdrv_gate_lo",
     "xrc_endb", "vss", "drv", "vrefh", "vrefl", "rcn", "xrc_r16", "rst"],
    ["avdd", "xdrv_ckp", "xdrv_cn_ma", "connect", "xdrv_cn_mb", "xdrv_ckb", "xdrv_cn_mc", "xdrv_cn_sa", "xdrv_cn_sb",
     "xdrv_cn_sc", "xdrv_cn_qb", "vss"],
]
RC_TRACKS = ["drv", "xrc_r16", "rcn", "vss"]

# Trunks of the spine, from the rows outwards. Each joins the tracks of its net in every band.
SPINE = ["d", "xdrv_ckb", "xdrv_ckp", "xdrv_cn_qb", "xdrv_dh_qb", "xdrv_dl_qb", "xdrv_dn", "xdrv_en_qb",
         "drv", "avdd", "xrc_r16", "vss", "rcn"]

SWITCHES = ["xdrv.xswh", "xdrv.xswl", "xrc.xse", "xrc.xsd", "xrc.xsr"]

# The end switch joins its resistor side above the channel and reaches it on Metal4 across the
# device. Joined below, beside the RCN side, the two sides coupled by 7 fF, and the string's
# swing after the switch opens then moved RCN by a share of the last digit.
ACROSS = {"xrc.xse"}
ACROSS_GAP = 0.9

def um(value):
    return int(round(value * 1000))


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    return float(match[1]) * scale.get(match[2], 1)


# Netlist

def read_subcircuits():
    found = {}
    for name, path in CHILDREN.items():
        current = None
        text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
        for line in text.splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1].lower(), {"ports": [w.lower() for w in words[2:]], "elements": []})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                params = dict(word.lower().split("=") for word in words if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                current["elements"].append((words[0].lower(), [net.lower() for net in plain[:-1]], plain[-1].lower(), params))
    return found


def flatten(subcircuits):
    devices = {}
    core = subcircuits[TOP]
    for instance, nets, model, _ in core["elements"]:
        child = subcircuits[model]
        mapping = dict(zip(child["ports"], nets))
        for name, inner, device, params in child["elements"]:
            devices[f"{instance}.{name}"] = {
                "model": device, "params": params,
                "nets": [mapping.get(net, f"{instance}_{net}") for net in inner]}
    return devices, core["ports"]


# Kit cells

class Kit:
    def __init__(self, layout):
        self.layout, self.cells = layout, {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) if k != "ng" else int(v) for k, v in params.items()})
        return self.cells[key]

    def boxes(self, cell, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return sorted((shape.bbox() for shape in cell.shapes(index).each()), key=lambda box: (box.left, box.bottom))


# Drawing helpers

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL)).insert(db.Text(text, um(x), um(y)))

    def place(self, child, transform):
        self.cell.insert(db.CellInstArray(child.cell_index(), transform))


class Frame:
    """A row's coordinates: local y grows away from the channel, which lies at local y < 0."""

    def __init__(self, canvas, base, faces_down):
        self.canvas, self.base, self.down = canvas, base, faces_down

    def y(self, local):
        return self.base + local if self.down else self.base - local

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, self.y(y1), x2, self.y(y2))

    def rect(self, layer, x, y, width, height):
        self.canvas.rect(layer, x, self.y(y), width, height)

    def place(self, child, x, y=0.0, rotation=0, mirror=False):
        outer = db.Trans(0, not self.down, 0, um(self.base))
        inner = db.Trans(2, True, um(x), um(y)) if mirror else db.Trans(rotation, False, um(x), um(y))
        self.canvas.place(child, outer * inner)


# Row items

class Terminal:
    def __init__(self, x, y, net, kind="metal1"):
        self.x, self.y, self.net, self.kind = x, y, net, kind


class Mos:
    def __init__(self, kit, name, device):
        params = device["params"]
        self.name, self.nets = name, device["nets"]
        model = "nmosHV" if device["model"] == "sg13_hv_nmos" else "pmosHV"
        self.cell = kit.cell(model, w=params["w"], l=params["l"], ng=int(params.get("ng", "1")))
        dbu = kit.layout.dbu
        self.fingers = [(box.left * dbu, box.right * dbu) for box in kit.boxes(self.cell, GATPOLY)]
        self.strips = [(box.left * dbu, box.right * dbu) for box in kit.boxes(self.cell, METAL[1])]
        bbox = self.cell.bbox()
        self.left = min(bbox.left * dbu, GATE_X - 0.2)
        self.right = max(bbox.right * dbu, self.strips[-1][1] + 0.1)
        self.top = max(box.top for box in kit.boxes(self.cell, METAL[1])) * dbu
        self.height = max(bbox.top * dbu, self.top + ACROSS_GAP + 0.5) if name in ACROSS else bbox.top * dbu
        self.pmos = model == "pmosHV"
        self.flipped = False

    def mirrored(self):
        self.flipped = True
        return self

    def draw(self, frame, x):
        def fx(local):
            return x + (self.left + self.right - local if self.flipped else local)

        if self.flipped:
            frame.place(self.cell, x + self.left + self.right, mirror=True)
        else:
            frame.place(self.cell, x)

        # join the fingers below the channel and contact them at the left
        frame.box(GATPOLY, fx(GATE_X - 0.15), -0.5, fx(self.fingers[-1][1]), -0.15)
        frame.rect(CONT, fx(GATE_X), GATE_Y, 0.16, 0.16)
        frame.rect(METAL[1], fx(GATE_X), GATE_Y, *PAD)
        terminals = [Terminal(fx(GATE_X), GATE_Y, self.nets[1])]

        # join the strips of each net on Metal2, the outer strips' net nearer the gates
        nets = [self.nets[2] if index % 2 == 0 else self.nets[0] for index in range(len(self.strips))]
        for level, net in enumerate(dict.fromkeys(nets)):
            above = level == 1 and self.name in ACROSS
            y = self.top + ACROSS_GAP if above else DRAIN_Y - level * LEVEL_STEP
            middles = []
            for (left, right), each in zip(self.strips, nets):
                if each == net:
                    middles.append(fx((left + right) / 2))
                    if above:
                        frame.box(METAL[1], fx(left), self.top - 0.1, fx(right), y + PAD[1] / 2)
                    else:
                        frame.box(METAL[1], fx(left), y - PAD[1] / 2, fx(right), 0.1)
                    frame.rect(METAL[1], middles[-1], y, *PAD)
                    frame.rect(VIA[1], middles[-1], y, VIA_SIZE, VIA_SIZE)
            if len(middles) > 1:
                reach = VIA_SIZE / 2 + 0.06
                frame.box(METAL[2], min(middles) - reach, y - WIRE / 2, max(middles) + reach, y + WIRE / 2)
            terminals.append(Terminal(middles[-1], y, net, "across") if above else Terminal(middles[0], y, net))
        return terminals


class Tap:
    def __init__(self, kit, net, well):
        self.cell = kit.cell("ntap1", w="1u", l="1u") if well else kit.cell("ptap1")
        self.net, self.pmos = net, False
        dbu = kit.layout.dbu
        bbox = self.cell.bbox()
        self.left, self.right, self.height = bbox.left * dbu, bbox.right * dbu, bbox.top * dbu
        metal = kit.boxes(self.cell, METAL[1])[0]
        self.centre = (metal.center().x * dbu, metal.center().y * dbu)

    def draw(self, frame, x):
        frame.place(self.cell, x)
        return [Terminal(x + self.centre[0], self.centre[1], self.net)]


class Resistor:
    """A straight kit resistor, standing (ends at local y below and above) or lying (ends left and right)."""

    def __init__(self, kit, name, device, lying=False, offset=(0.0, 0.0)):
        params = device["params"]
        self.name, self.nets, self.body = name, device["nets"][:2], device["nets"][2]
        self.cell = kit.cell(device["model"], w=params["w"], l=params["l"])
        self.lying, self.offset = lying, offset
        dbu = kit.layout.dbu
        transform = self.transform()
        bbox = self.cell.bbox().transformed(transform)
        self.left, self.right = bbox.left * dbu, bbox.right * dbu
        self.bottom, self.height = bbox.bottom * dbu, bbox.top * dbu
        self.pads = [box.transformed(transform) for box in kit.boxes(self.cell, (8, 2))[:2]]
        self.pads = [(box.center().x * dbu, box.center().y * dbu, box.width() * dbu, box.height() * dbu) for box in self.pads]
        self.pads.sort(key=lambda pad: (pad[1], pad[0]) if not lying else (pad[0], pad[1]))
        self.pmos = False

    def transform(self):
        if not self.lying:
            return db.Trans(0, False, um(self.offset[0]), um(self.offset[1]))
        width = self.cell.bbox().width()
        return db.Trans(1, False, um(self.offset[0]) + self.cell.bbox().top, um(self.offset[1]) + width // 2)

    def draw(self, frame, x):
        transform = self.transform()
        frame.place(self.cell, x + transform.disp.x / 1000, transform.disp.y / 1000, transform.rot)
        return [Terminal(x + pad[0], pad[1], net) for pad, net in zip(self.pads, self.nets)]


class Chain:
    """Resistors in series side by side, joined end to end on Metal1; the ends that leave are terminals."""

    def __init__(self, kit, members, ties):
        self.members, self.ties, self.pmos = members, ties, False
        self.places, x = [], 0.0
        previous_body = None
        for resistor in members:
            if previous_body is not None and resistor.body != previous_body:
                x += WELL_BREAK
            self.places.append(x - resistor.left)
            x += resistor.right - resistor.left + ITEM_GAP
            previous_body = resistor.body
        self.left, self.right = 0.0, x - ITEM_GAP
        self.height = max(resistor.height for resistor in members)
        self.kit = kit

        # turn the sections so that the joints alternate between the top and the bottom ends
        for index, resistor in enumerate(members):
            side = 1 - index % 2
            later = members[index + 1] if index + 1 < len(members) else members[index - 1]
            shared = set(resistor.nets) & set(later.nets)
            if len(shared) != 1:
                raise SystemExit(f"error: {resistor.name} and {later.name} do not share one net")
            joint = shared.pop()
            other = next(each for each in resistor.nets if each != joint)
            if index + 1 == len(members):
                joint, other = other, joint
            resistor.nets = [other, joint] if side else [joint, other]

    def draw(self, frame, x):
        terminals, ends = [], []
        for resistor, place in zip(self.members, self.places):
            resistor.draw(frame, x + place)
            ends.append([(x + place + pad[0], pad[1], pad[3]) for pad in resistor.pads])

        # join neighbours at the ends that share a net
        for index in range(len(self.members) - 1):
            here, there = self.members[index], self.members[index + 1]
            shared = set(here.nets) & set(there.nets)
            if len(shared) != 1:
                raise SystemExit(f"error: {here.name} and {there.name} do not share one net")
            net = shared.pop()
            a = ends[index][here.nets.index(net)]
            b = ends[index + 1][there.nets.index(net)]
            high = max(a[1], b[1])
            lower = a if a[1] < b[1] else b
            frame.box(METAL[1], a[0], high - a[2] / 2, b[0], high + a[2] / 2)
            if lower[1] < high:
                frame.box(METAL[1], lower[0] - 0.23, lower[1], lower[0] + 0.23, high)

        # leave from the free ends
        nets = [net for resistor in self.members for net in resistor.nets]
        for resistor, points in zip(self.members, ends):
            for net, point in zip(resistor.nets, points):
                if nets.count(net) == 1:
                    terminals.append(Terminal(point[0], point[1], net))

        # put the sections with a body other than VSS in a well of that net, with its tie
        groups = {}
        for resistor, place in zip(self.members, self.places):
            if resistor.body != "vss":
                groups.setdefault(resistor.body, []).append((x + place + resistor.left, x + place + resistor.right, resistor))
        for net, spans in groups.items():
            tie = Tap(self.kit, net, well=True)
            tie_x = spans[0][0] - tie.right - WELL_MARGIN
            terminals += tie.draw(frame, tie_x)
            top = max(item[2].height for item in spans)
            frame.box(NWELL, tie_x + tie.left - WELL_MARGIN, min(item[2].bottom for item in spans) - WELL_MARGIN,
                      spans[-1][1] + WELL_MARGIN, top + WELL_MARGIN)
        return terminals


class Capacitor:
    """A MIM capacitor: the top plate leaves through TopMetal1, the bottom plate through a Metal5 tab."""

    def __init__(self, kit, name, device):
        params = device["params"]
        self.name, self.nets, self.pmos = name, device["nets"], False
        self.cell = kit.cell("cmim", w=params["w"], l=params["l"])
        self.size = number(params["w"]) * 1e6, number(params["l"]) * 1e6
        self.left, self.right, self.height = -0.6, self.size[0] + 0.6, self.size[1] + 0.6

    def draw(self, frame, x):
        frame.place(self.cell, x)
        middle = x + self.size[0] / 2

        # top plate
        frame.box(TOPMETAL1, middle - 1.0, 2.0, middle + 1.0, -3.0)
        frame.rect(TOPVIA1, middle, -2.3, 0.42, 0.42)
        frame.rect(METAL[5], middle, -2.3, 1.2, 1.2)
        frame.rect(VIA[4], middle, -2.3, VIA_SIZE, VIA_SIZE)

        # bottom plate
        tab = middle + 4.6
        frame.box(METAL[5], tab - 0.6, 0.0, tab + 0.6, -2.9)
        frame.rect(VIA[4], tab, -2.3, VIA_SIZE, VIA_SIZE)
        return [Terminal(middle, -2.3, self.nets[0], "metal4"), Terminal(tab, -2.3, self.nets[1], "metal4")]


class Group:
    """Items that stand one above the other in one slot of a row."""

    def __init__(self, members, spacing):
        self.members, self.spacing, self.pmos = members, spacing, False
        self.left = min(member.left for member in members)
        self.right = max(member.right for member in members)
        self.height = sum(member.height for member in members)

    def draw(self, frame, x):
        terminals = []
        for member in self.members:
            terminals += member.draw(frame, x)
        return terminals


# Rows and channels

class Row:
    def __init__(self, items, well=None):
        self.items, self.well = items, well
        self.places, x = [], 0.0
        for item in items:
            self.places.append(x - item.left)
            x += item.right - item.left + ITEM_GAP
        self.width = x - ITEM_GAP
        self.height = max(item.height for item in items)

    def draw(self, canvas, x0, base, faces_down):
        frame = Frame(canvas, base, faces_down)
        terminals = []
        for item, place in zip(self.items, self.places):
            for terminal in item.draw(frame, x0 + place):
                terminal.y = frame.y(terminal.y)
                terminal.down = faces_down
                terminals.append(terminal)
        if self.well:
            frame.box(NWELL, x0 - WELL_MARGIN, DRAIN_Y - 0.6, x0 + self.width + WELL_MARGIN, self.height + 0.62)
        return terminals


def with_taps(kit, items, net, well):
    """A tie before the first device and after the last, and wherever the devices since the last reach TAP_SPAN."""
    result, span = [Tap(kit, net, well)], 0.0
    for item in items:
        width = item.right - item.left + ITEM_GAP
        if span and span + width > TAP_SPAN:
            result.append(Tap(kit, net, well))
            span = 0.0
        result.append(item)
        span += width
    result.append(Tap(kit, net, well))
    return result


def stub(canvas, terminal, track_y):
    """Carry a terminal to its track: Metal2 down from a row above, Metal4 up from a row below or across a device."""
    x, y = terminal.x, terminal.y
    if terminal.down and terminal.kind == "metal1":
        canvas.square(VIA[1], x, y, VIA_SIZE)
        canvas.box(METAL[2], x - WIRE / 2, y + 0.15, x + WIRE / 2, track_y - 0.15)
        canvas.square(VIA[2], x, track_y, VIA_SIZE)
        return
    if terminal.kind in ("metal1", "across"):
        canvas.square(VIA[1], x, y, VIA_SIZE)
        canvas.rect(METAL[2], x, y, *UPPER_PAD)
        canvas.square(VIA[2], x, y, VIA_SIZE)
        canvas.rect(METAL[3], x, y, *UPPER_PAD)
        canvas.square(VIA[3], x, y, VIA_SIZE)
    low, high = min(y, track_y), max(y, track_y)
    canvas.box(METAL[4], x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
    canvas.square(VIA[3], x, track_y, VIA_SIZE)


def channel(canvas, terminals, top, names):
    """One Metal3 track for each net of the channel, in the order that the band's table gives, from its first stub to its last."""
    present = {terminal.net for terminal in terminals}
    if missing := sorted(present - set(names)):
        raise SystemExit(f"error: no track for {', '.join(missing)}")
    if unused := sorted(set(names) - present):
        raise SystemExit(f"error: tracks with no stub: {', '.join(unused)}")
    tracks, y = {}, top + TRACK_PITCH
    for net in names:
        quiet = QUIET_GAP if net in QUIET else 0.0
        y -= TRACK_PITCH + quiet
        xs = [terminal.x for terminal in terminals if terminal.net == net]
        tracks[net] = [y, min(xs), max(xs)]
        for terminal in terminals:
            if terminal.net == net:
                stub(canvas, terminal, y)
        y -= quiet
    return tracks


# Comparator

# The comparator is drawn in its own coordinates, with the input pair's axis at x = 0 and its top
# at y = 0. Four bands stand one below the other: the latch, the input pair, the inputs with the
# bias, and the loads. Only the middle two carry xa and xb, and the latch band alone carries the
# nets that switch at a decision, so no wire of a decision crosses xa, xb, HLD or FOL.
AXIS_GAP = 3.5
PB_TRUNK = 2.4       # pb at -x, pa at +x
XA_TRUNK = 1.2       # xa at -x, xb at +x; the tail runs down the axis
CROSS_NEAR = 0.8
CROSS_FAR = 1.6
CROSS_OVERLAP = 0.4  # each lower track reaches under the other net's step
SHIELD_REACH = 2.2
COMPARATOR_GAP = 4.0
RING_MARGIN = 2.5
RING_WIDTH = 0.6
LOWER_REACH = 3.0    # from the last track to the lower row of a comparator band

# Latch band, one half from its outer end to the axis; the other half is its mirror image. The
# strobe inverter, the latch tail and the preamplifier's tail switch are each drawn as two
# parallel halves of the schematic's device, one on either side, so that strb, ltail and tail are
# mirror images too. LVS merges the halves.
LATCH_UPPER = ["ntap", "xs1p2", "xs1p1", "xb1p", "ntap", "xstbp", "xlt", "xl1", "xl3"]
LATCH_LOWER = ["ptap", "xs1n2", "xs1n1", "xb1n", "ptap", "xstbn", "xr3", "xr1", "xl5"]
HALVED = {"xstbp", "xstbn", "xlt", "xmen"}

# Tracks of the latch band from the top, by the names of the left half. The two blank heights
# on either side of a crossed pair carry its crossing and its shields. The crossing of op and on
# lies between the two supply tracks, so that both outputs see the same neighbours there. The
# latch decides on a few hundredths of a femtofarad between op and on, which no trimmed length
# can be trusted to hold.
LATCH_TRACKS = ["strobe", "strb", "ltail", "l1", "avdd", None, None, "op", "on", None, None, "vss",
                "opb", None, None, "q", "qb", None, None, "s1x", "pb"]
LATCH_SHARED = {"avdd", "vss", "strobe", "strb", "ltail"}
LATCH_CROSSED = {("op", "on"): SHIELD_REACH, ("q", "qb"): None}

# The output buffer serves q alone and stands beyond the left half, on the heights of the
# crossing of q and qb, which carry nothing out there.
BUFFER_UPPER = ["ntap", "xo1p", "xo2p"]
BUFFER_LOWER = ["ptap", "xo1n", "xo2n"]
BUFFER_TRACKS = {"ob": 13, "out": 18}

# Input pair band: the quad and its dummies, cross-coupled about the axis.
PAIR_UPPER = (["tap", "xmd1", "xm1a"], ["xm2a", "xmd2", "tap"])
PAIR_LOWER = (["tap", "xmd3", "xm2b"], ["xm1b", "xmd4", "tap"])
PAIR_TRACKS = ["pb", "xa", "tail", "xb", "pa"]

# Input band: swap gates, input switches, their pull-downs and the bias. Both switches of HLD
# stand left of the axis and both of FOL right of it, so that HLD and FOL share one track height
# and never run side by side; side by side they coupled 1.5 fF.
INPUT_UPPER = (["ntap", "xchbp", "xenbp", "xgsp1", "xgsp2", "ntap", "xmb", "xmt1", "xmt2", "xmen"],
               ["xmen", "xmt3", "xmt4", "ntap", "xgcp2", "xgcp1", "ntap"])
INPUT_LOWER = (["ptap", "xchbn", "xenbn", "xgsn1", "xgsn2", "ptap", "xmoff", "xpda", "xsw3", "xsw1"],
               ["xsw2", "xsw4", "xpdb", "ptap", "xgcn2", "xgcn1", "ptap"])
INPUT_MIRRORED = {"xmen", "xmt3", "xmt4", "xsw2", "xsw4", "xpdb"}
INPUT_TRACKS = ["avdd", "ibias", "tm", "tail", "straight_p", "crossed_p", "chop", "chopb", "cmp_en", "enb",
                "straight", "xa", "crossed", "xb", ("hld", "fol"), "vss"]

# Load band: the capacitors above the channel and the two load resistors below it, each folded
# into an odd number of lying sections, so that its output end faces the axis and its VSS end the
# outside. A strip of substrate ties runs between every two sections.
LOAD_TRACKS = ["vss", "pb", "pa"]
LOAD_SECTIONS = 5
LOAD_GAP = 1.0       # from the pair's column to the nearest section end
TIE_PITCH = 4.0      # from one strip of ties to the next, with a section between them
TIE_INSET = 1.5      # from a section's end to the end of the strips, room for the joints
TIE_REACH = 6.0      # from the left end of a strip of ties to its wire


class Strip:
    """A substrate tie of any size from the kit's ptap1, tied at one point near its left end."""

    def __init__(self, kit, width, height):
        self.cell = kit.cell("ptap1", w=f"{width:.2f}u", l=f"{height:.2f}u")
        self.size = height
        self.left, self.right, self.height = -0.03, width + 0.03, height + 0.03

    def draw(self, frame, x):
        frame.place(self.cell, x)
        return [Terminal(x + TIE_REACH, self.size / 2, "vss")]


def tracks_from(top, names):
    """Heights of a band's tracks from its table, where an entry may be a net, None or nets that share a height."""
    heights = {}
    for index, entry in enumerate(names):
        for net in (entry if isinstance(entry, tuple) else (entry,)):
            if net:
                heights[net] = top - index * TRACK_PITCH
    return heights


def wire(canvas, terminals, tracks, reach=None):
    """Carry each terminal to the track that the table gives its net, and draw each track over its stubs and reach."""
    reach = reach or {}
    spans = {}
    for terminal in terminals:
        if terminal.net not in tracks:
            raise SystemExit(f"error: no track for {terminal.net} at x = {terminal.x:.2f}")
        stub(canvas, terminal, tracks[terminal.net])
        spans.setdefault(terminal.net, []).append(terminal.x)
    for net, xs in reach.items():
        spans.setdefault(net, []).extend(xs)
    for net, xs in spans.items():
        y = tracks[net]
        canvas.box(METAL[3], min(xs) - 0.2, y - WIRE / 2, max(xs) + 0.2, y + WIRE / 2)
    return spans


def cross(canvas, heights, near, far, shield):
    """Swap two nets across the axis, each the same way: a Metal4 step out to its own outer height, a
    Metal3 run over the axis and a Metal4 step back.

    heights are six track heights from the top: the second net's outer one, a shield, the first
    net's, the second net's, a shield and the first net's outer one. The first net reaches the
    crossing at -near on its upper track and leaves at +far on the lower one; the second reaches it
    at -far on the lower track and leaves at +near on the upper one. Both lower tracks run on
    towards the axis under the first net's step, so that each net's long step crosses the other's
    track once. The shields, tied to the supply tracks above and below at +-shield, keep each run
    from seeing the other net's tracks.
    """
    upper_outer, upper_shield, first, second, lower_shield, lower_outer = heights
    for x, y1, y2 in ((-near, first, lower_outer), (far, lower_outer, second),
                      (-far, second, upper_outer), (near, upper_outer, first)):
        trunk(canvas, x, y1, y2)
    canvas.box(METAL[3], -near - 0.2, lower_outer - WIRE / 2, far + 0.2, lower_outer + WIRE / 2)
    canvas.box(METAL[3], -far - 0.2, upper_outer - WIRE / 2, near + 0.2, upper_outer + WIRE / 2)
    for x, y in ((-near, first), (far, second), (-far, second), (near, first)):
        canvas.box(METAL[3], x - 0.2, y - WIRE / 2, x + 0.2, y + WIRE / 2)

    # shields, each joined to the supply track beyond the run next to it
    if shield is None:
        return
    for level, supply in ((upper_shield, upper_outer + TRACK_PITCH), (lower_shield, lower_outer - TRACK_PITCH)):
        canvas.box(METAL[3], -shield - 0.2, level - WIRE / 2, shield + 0.2, level + WIRE / 2)
        for x in (-shield, shield):
            trunk(canvas, x, level, supply)


def mirrored(terminals, nets):
    """For each net, the mirror images about the axis of its stubs, for a track that must stay symmetric."""
    return {net: [-terminal.x for terminal in terminals if terminal.net == net] for net in nets}


def trunk(canvas, x, y1, y2):
    canvas.square(VIA[3], x, y1, VIA_SIZE)
    canvas.square(VIA[3], x, y2, VIA_SIZE)
    canvas.box(METAL[4], x - WIRE / 2, min(y1, y2) - 0.15, x + WIRE / 2, max(y1, y2) + 0.15)


def folded_load(kit, device, frame, side):
    """A load resistor in LOAD_SECTIONS equal sections, stacked below the channel on one side of the axis.

    The first section's inner end is the output, the sections join at alternate ends on Metal1,
    and the last one's outer end is VSS.
    """
    output, ground = device["nets"][:2]
    length = number(device["params"]["l"]) * 1e6 / LOAD_SECTIONS
    section = dict(device, params=dict(device["params"], l=f"{length:g}u"))
    terminals, ends = [], []
    for index in range(LOAD_SECTIONS):
        part = Resistor(kit, f"{device}.{index}", section, lying=True, offset=(0.0, 1.2 + index * TIE_PITCH))
        width = part.right - part.left
        x = -AXIS_GAP - LOAD_GAP - width if side < 0 else AXIS_GAP + LOAD_GAP
        part.draw(frame, x)
        inner, outer = sorted((x + pad[0] for pad in part.pads), key=lambda value: abs(value))
        ends.append((inner, outer, part.pads[0][1], part.pads[0][2]))

    # join the sections at alternate ends
    for index in range(LOAD_SECTIONS - 1):
        x = ends[index][1] if index % 2 == 0 else ends[index][0]
        top, bottom, pad = ends[index][2], ends[index + 1][2], ends[index][3]
        frame.box(METAL[1], x - pad / 2, top, x + pad / 2, bottom)
    terminals.append(Terminal(ends[0][0], frame.y(ends[0][2]), output))
    terminals.append(Terminal(ends[-1][1], frame.y(ends[-1][2]), ground))

    # ties above, between and below the sections, each tied at one point
    span = abs(ends[0][1] - ends[0][0]) + 0.66
    left = min(ends[0][0], ends[0][1]) - 0.33
    ties = Strip(kit, span - 2 * TIE_INSET, 0.6)
    for index in range(LOAD_SECTIONS + 1):
        base = frame.y(index * TIE_PITCH)
        for terminal in ties.draw(Frame(frame.canvas, base, False), left + TIE_INSET):
            terminal.y = base - terminal.y
            terminals.append(terminal)
    return terminals


def draw_comparator(kit, devices, layout):
    """The comparator as a cell of its own; returns it, its supply tracks for the spine and its port labels."""
    cell = layout.create_cell("redac_comparator")
    canvas = Canvas(layout, cell)

    def mos(name, mirrored=False):
        device = dict(devices["xcmp." + name])
        if name in HALVED:
            device["params"] = dict(device["params"], w=f"{number(device['params']['w']) * 0.5e6:g}u")
        item = Mos(kit, "xcmp." + name, device)
        return item.mirrored() if mirrored else item

    def item(name, supply, mirrored=False, tie_net=None):
        if name in ("ntap", "ptap"):
            return Tap(kit, supply, name == "ntap")
        if name == "tap":
            return Tap(kit, tie_net, True)
        return mos(name, mirrored)

    def short(terminals):
        for terminal in terminals:
            terminal.net = terminal.net.removeprefix("xcmp_")
        return terminals

    def rows(names, supply, well, mirrored_names=(), tie_net=None):
        """The left row of a band, ending AXIS_GAP short of the axis, and the right one, starting as far beyond it."""
        left, right = names
        return (Row([item(n, supply, False, tie_net) for n in left], well=well),
                Row([item(n, supply, n in mirrored_names, tie_net) for n in right], well=well))

    def draw_rows(pair, base, faces_down):
        left_row, right_row = pair
        terminals = left_row.draw(canvas, -AXIS_GAP - left_row.width, base, faces_down)
        terminals += right_row.draw(canvas, AXIS_GAP, base, faces_down)
        if left_row.well:
            frame = Frame(canvas, base, faces_down)
            frame.box(NWELL, -AXIS_GAP - WELL_MARGIN, DRAIN_Y - 0.6, AXIS_GAP + WELL_MARGIN,
                      max(left_row.height, right_row.height) + 0.62)
        return short(terminals)

    def height(pair):
        return max(row.height for row in pair)

    # latch half, drawn once and placed twice
    half = layout.create_cell("redac_comparator_half")
    half_canvas = Canvas(layout, half)
    upper = Row([item(n, "avdd") for n in LATCH_UPPER], well=True)
    lower = Row([item(n, "vss") for n in LATCH_LOWER])
    buffer_upper = Row([item(n, "avdd") for n in BUFFER_UPPER], well=True)
    buffer_lower = Row([item(n, "vss") for n in BUFFER_LOWER])
    width = max(upper.width, lower.width)
    outer = -AXIS_GAP - width - COMPARATOR_GAP - max(buffer_upper.width, buffer_lower.width)
    upper_base = -upper.height
    first = upper_base + DRAIN_Y - LEVEL_STEP - UPPER_MARGIN
    latch_tracks = tracks_from(first, LATCH_TRACKS)
    lower_base = first - (len(LATCH_TRACKS) - 1) * TRACK_PITCH - LOWER_REACH
    terminals = short(upper.draw(half_canvas, -AXIS_GAP - upper.width, upper_base, True))
    terminals += short(lower.draw(half_canvas, -AXIS_GAP - lower.width, lower_base, False))
    reach = {net: [0.0] for net in LATCH_SHARED}
    under = -CROSS_NEAR + CROSS_OVERLAP
    reach.update({"op": [-CROSS_NEAR], "on": [under], "q": [-CROSS_NEAR, outer], "qb": [under, outer],
                  "pb": [-PB_TRUNK]})
    reach["avdd"].append(outer)
    reach["vss"].append(outer)
    wire(half_canvas, terminals, latch_tracks, reach)
    canvas.place(half, db.Trans(0, False, 0, 0))
    canvas.place(half, db.Trans(2, True, 0, 0))

    # crossings of the latch outputs and of the SR latch
    for pair, shield in LATCH_CROSSED.items():
        index = LATCH_TRACKS.index(pair[0])
        cross(canvas, [first - (index + step) * TRACK_PITCH for step in (-2, -1, 0, 1, 2, 3)], CROSS_NEAR, CROSS_FAR,
              shield)

    # output buffer beyond the left half
    buffer_x = outer
    buffer_tracks = dict(latch_tracks)
    buffer_tracks.update({net: first - index * TRACK_PITCH for net, index in BUFFER_TRACKS.items()})
    terminals = short(buffer_upper.draw(canvas, buffer_x, upper_base, True))
    terminals += short(buffer_lower.draw(canvas, buffer_x, lower_base, False))
    spans = wire(canvas, terminals, buffer_tracks)
    labels = [("STROBE", 0.0, latch_tracks["strobe"]), ("OUT", min(spans["out"]), buffer_tracks["out"])]
    supplies = [{"avdd": latch_tracks["avdd"], "vss": latch_tracks["vss"]}]
    y = lower_base - lower.height - BAND_GAP

    # input pair
    upper = rows(PAIR_UPPER, None, True, {"xm2a", "xmd2"}, "xcmp_tail")
    lower = rows(PAIR_LOWER, None, True, {"xm1b", "xmd4"}, "xcmp_tail")
    pair_base = y - height(upper)
    terminals = draw_rows(upper, pair_base, True)
    first = pair_base + DRAIN_Y - LEVEL_STEP - UPPER_MARGIN
    pair_tracks = tracks_from(first, PAIR_TRACKS)
    lower_base = first - (len(PAIR_TRACKS) - 1) * TRACK_PITCH - LOWER_REACH
    terminals += draw_rows(lower, lower_base, False)
    wire(canvas, terminals, pair_tracks, {"pb": [-PB_TRUNK], "pa": [PB_TRUNK], "xa": [-XA_TRUNK], "xb": [XA_TRUNK],
                                          "tail": [0.0]})
    trunk(canvas, -PB_TRUNK, latch_tracks["pb"], pair_tracks["pb"])
    trunk(canvas, PB_TRUNK, latch_tracks["pb"], pair_tracks["pa"])
    y = lower_base - height(lower) - BAND_GAP

    # inputs and bias
    upper, lower = rows(INPUT_UPPER, "avdd", True, INPUT_MIRRORED), rows(INPUT_LOWER, "vss", False, INPUT_MIRRORED)
    input_base = y - height(upper)
    terminals = draw_rows(upper, input_base, True)
    first = input_base + DRAIN_Y - LEVEL_STEP - UPPER_MARGIN
    input_tracks = tracks_from(first, INPUT_TRACKS)
    lower_base = first - (len(INPUT_TRACKS) - 1) * TRACK_PITCH - LOWER_REACH
    terminals += draw_rows(lower, lower_base, False)

    # extend the tail's and the supplies' tracks to the mirror images of their stubs, so that they stay symmetric
    spans = wire(canvas, terminals, input_tracks, {"xa": [-XA_TRUNK], "xb": [XA_TRUNK], "tail": [0.0],
                                                    **mirrored(terminals, ("tail", "avdd", "vss"))})
    trunk(canvas, -XA_TRUNK, pair_tracks["xa"], input_tracks["xa"])
    trunk(canvas, XA_TRUNK, pair_tracks["xb"], input_tracks["xb"])
    trunk(canvas, 0.0, pair_tracks["tail"], input_tracks["tail"])
    for net, text in (("hld", "HLD"), ("fol", "FOL"), ("chop", "CHOP"), ("cmp_en", "CMP_EN"), ("ibias", "IBIAS")):
        labels.append((text, min(spans[net]), input_tracks[net]))
    supplies.append({"avdd": input_tracks["avdd"], "vss": input_tracks["vss"]})
    y = lower_base - height(lower) - BAND_GAP

    # loads: capacitors above the channel, resistors and their ties below
    capacitors = (Row([Tap(kit, "vss", False), Capacitor(kit, "xcmp.xcla", devices["xcmp.xcla"]), Tap(kit, "vss", False)]),
                  Row([Tap(kit, "vss", False), Capacitor(kit, "xcmp.xclb", devices["xcmp.xclb"]), Tap(kit, "vss", False)]))
    cap_base = y - capacitors[0].height
    terminals = capacitors[0].draw(canvas, -AXIS_GAP - capacitors[0].width, cap_base, True)
    terminals += capacitors[1].draw(canvas, AXIS_GAP, cap_base, True)
    first = cap_base - 4.0
    load_tracks = tracks_from(first, LOAD_TRACKS)
    lower_base = first - (len(LOAD_TRACKS) - 1) * TRACK_PITCH - LOWER_REACH - 1.0
    frame = Frame(canvas, lower_base, False)
    for side, name in ((-1, "xcmp.xrla"), (1, "xcmp.xrlb")):
        terminals += folded_load(kit, devices[name], frame, side)
    for terminal in terminals:
        terminal.net = terminal.net.removeprefix("xcmp_")
        terminal.down = terminal.y > first
    wire(canvas, terminals, load_tracks, {"pb": [-PB_TRUNK], "pa": [PB_TRUNK], **mirrored(terminals, ("vss",))})
    trunk(canvas, -PB_TRUNK, pair_tracks["pb"], load_tracks["pb"])
    trunk(canvas, PB_TRUNK, pair_tracks["pa"], load_tracks["pa"])
    supplies.append({"vss": load_tracks["vss"]})

    # guard ring, tied to VSS by a wire of its own
    box = cell.dbbox()
    left, right = box.left - RING_MARGIN - RING_WIDTH, box.right + RING_MARGIN
    bottom, top = box.bottom - RING_MARGIN - RING_WIDTH, box.top + RING_MARGIN
    span, rise = right + RING_WIDTH - left, top + RING_WIDTH - bottom

    # stand the sides between the top and bottom strips, so that no two contacts meet at a corner
    sides = rise - 2 * RING_WIDTH
    for x, y_, w, h in ((left, bottom, span, RING_WIDTH), (left, top, span, RING_WIDTH),
                        (left, bottom + RING_WIDTH, RING_WIDTH, sides), (right, bottom + RING_WIDTH, RING_WIDTH, sides)):
        canvas.place(kit.cell("ptap1", w=f"{w:.2f}u", l=f"{h:.2f}u"), db.Trans(0, False, um(x), um(y_)))
    tie_x, tie_y = right + RING_WIDTH / 2, (latch_tracks["vss"] + pair_tracks["pb"]) / 2
    canvas.rect(METAL[1], tie_x, tie_y, *PAD)
    canvas.square(VIA[1], tie_x, tie_y, VIA_SIZE)
    canvas.rect(METAL[2], tie_x, tie_y, *UPPER_PAD)
    canvas.square(VIA[2], tie_x, tie_y, VIA_SIZE)
    canvas.rect(METAL[3], tie_x, tie_y, *UPPER_PAD)
    supplies.append({"vss": tie_y, "ring": tie_x})
    return cell, supplies, labels, (left, right + RING_WIDTH)


# Core

def build():
    subcircuits = read_subcircuits()
    devices, ports = flatten(subcircuits)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit = Kit(layout)
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)

    def mos(name):
        return Mos(kit, name, devices[name])

    def kind(name, prefix, model):
        return name.startswith(prefix) and devices[name]["model"] == model

    # sort the driver and the RC network into rows
    names = [name for name in devices if name not in SWITCHES]

    def stage(name):
        short = name.partition(".")[2]
        return next((index for index, prefixes in enumerate(DRIVER_BANDS) if prefixes and short.startswith(prefixes)),
                    DRIVER_BANDS.index(()))

    driver = []
    for index, _ in enumerate(DRIVER_BANDS):
        members = [n for n in names if n.startswith(("xdrv.", "xrc.")) and devices[n]["model"].startswith("sg13_hv") and stage(n) == index]
        upper = [mos(n) for n in members if devices[n]["model"] == "sg13_hv_pmos"]
        lower = [mos(n) for n in members if devices[n]["model"] == "sg13_hv_nmos"]
        if DRIVER_BANDS[index] == ():
            lower += [mos(n) for n in SWITCHES]
        driver.append((Row(with_taps(kit, upper, "avdd", True), well=True), Row(with_taps(kit, lower, "vss", False)),
                       DRIVER_TRACKS[index]))
    chain = [Resistor(kit, n, devices[n]) for n in names if n.startswith("xrc.") and devices[n]["model"] in ("rppd", "rhigh")]
    charge = [Capacitor(kit, n, devices[n]) for n in names if kind(n, "xrc.", "cap_cmim")]

    bands = driver + [(Row([Chain(kit, chain, None)]), Row(charge), RC_TRACKS)]

    # stack the bands from the top down, every row flush with the spine side
    right = max(row.width for band in bands for row in band[:2])
    y, tracks = 0.0, []
    for upper, lower, table in bands:
        base = y - upper.height - 1.0
        terminals = upper.draw(canvas, right - upper.width, base, True)
        first_track = base + DRAIN_Y - LEVEL_STEP - UPPER_MARGIN
        lower_base = first_track - (len(table) - 1) * TRACK_PITCH - QUIET_GAP * len(set(table) & QUIET) * 2 - LOWER_MARGIN
        terminals += lower.draw(canvas, right - lower.width, lower_base, False)
        tracks.append(channel(canvas, terminals, first_track, table))
        y = lower_base - lower.height - 1.0 - BAND_GAP

    # the comparator below, flush with the spine side, its supplies joined to the spine
    comparator, supplies, labels, (_, ring_right) = draw_comparator(kit, devices, layout)
    axis, top_edge = right - ring_right, y - comparator.dbbox().top
    canvas.place(comparator, db.Trans(0, False, um(axis), um(top_edge)))
    for supply in supplies:
        start = axis + supply.pop("ring", 0.0)
        tracks.append({net: [top_edge + level, start, start] for net, level in supply.items()})

    # join each net's channels on a Metal4 trunk beside the rows
    spine = right + SPINE_GAP
    trunks, x = {}, spine
    for net in SPINE:
        if sum(net in found for found in tracks) < 2:
            raise SystemExit(f"error: the trunk of {net} joins fewer than two bands")
        x += QUIET_GAP if net in QUIET else 0.0
        trunks[net] = x
        x += TRACK_PITCH + (QUIET_GAP if net in QUIET else 0.0)
    if loose := sorted({net for found in tracks for net in found if sum(net in other for other in tracks) > 1} - set(SPINE)):
        raise SystemExit(f"error: nets in several bands with no trunk: {', '.join(loose)}")
    drawn = {}
    for found in tracks:
        spans = {}
        for net, (track_y, x1, x2) in found.items():
            if net in trunks:
                x1, x2 = min(x1, trunks[net]), max(x2, trunks[net])
                canvas.square(VIA[3], trunks[net], track_y, VIA_SIZE)
            spans[net] = [min(x1, x2 - 0.6), max(x2, x1 + 0.6)]
        for net, (x1, x2) in spans.items():
            track_y = found[net][0]
            canvas.box(METAL[3], x1 - 0.2, track_y - WIRE / 2, x2 + 0.2, track_y + WIRE / 2)
            for other, (left, right_end) in drawn.get(round(track_y, 3), {}).items():
                if x1 - 0.2 < right_end + 0.2 + 0.21 and left - 0.2 < x2 + 0.2 + 0.21:
                    raise SystemExit(f"error: the tracks of {net} and {other} overlap at y = {track_y:.2f}")
            drawn.setdefault(round(track_y, 3), {})[net] = (x1, x2)
    for net, x in trunks.items():
        levels = [found[net][0] for found in tracks if net in found]
        if len(levels) > 1:
            canvas.box(METAL[4], x - WIRE / 2, min(levels) - 0.2, x + WIRE / 2, max(levels) + 0.2)

    # label every net on its first track, and the comparator's ports where it names them
    labelled = set()
    for text, x, level in labels:
        canvas.label(text, axis + x, top_edge + level)
        labelled.add(text.lower())
    for found in tracks:
        for net, (track_y, x1, _) in found.items():
            if net not in labelled:
                canvas.label(net.upper() if net in ports else net, x1, track_y)
                labelled.add(net)
    if missing := [port for port in ports if port not in labelled]:
        raise SystemExit(f"error: ports with no wire: {', '.join(missing)}")
    return layout


def main():
    print("reading the schematics and drawing the core", flush=True)
    layout = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = layout.top_cell().dbbox()
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
