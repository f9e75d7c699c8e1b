# Layout of the drawn core

import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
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
SPINE_ORDER = ["drv", "avdd", "xrc_r16", "vss", "rcn"]

# Rows of each band: the upper row faces down onto the channel and the lower row faces up.
# Each register of the driver has a band of its own, all four alike, so that they keep equal delays,
# and the gate stages sit between the registers of the high side and the end switch.
DRIVER_BANDS = [("xckb", "xckp", "xdn"), ("xenm", "xens", "xenqb"), ("xdlm", "xdls", "xdlqb"),
                ("xdhm", "xdhs", "xdhqb"), (), ("xcnm", "xcns", "xcnqb")]
SWITCHES = ["xdrv.xswh", "xdrv.xswl", "xrc.xse", "xrc.xsd", "xrc.xsr"]

# The end switch joins its resistor side above the channel and reaches it on Metal4 across the
# device. Joined below, beside the RCN side, the two sides coupled by 7 fF, and the string's
# swing after the switch opens then moved RCN by a share of the last digit.
ACROSS = {"xrc.xse"}
ACROSS_GAP = 0.9

# The comparator is mirrored about an axis. Its shared devices stand at the left end, each
# device of the first half (outer to inner) has its partner in the mirrored second half, and the
# input pair is a cross-coupled quad with a dummy at each end of both rows. A tie stands between
# the input switches and the SR latch, whose swing coupled 0.26 fF into HLD and FOL beside them.
COMPARATOR_SHARED_P = ["xchbp", "xenbp", "xgsp1", "xgsp2", "xgcp1", "xgcp2", "xstbp", "xo1p", "xo2p", "xmb", "xmen", "xlt"]
COMPARATOR_HALF_P = ["xmt1", "xmt2", "xs1p1", "xs1p2", "xb1p", "xl3", "xl1"]
COMPARATOR_SHARED_N = ["xchbn", "xenbn", "xgsn1", "xgsn2", "xgcn1", "xgcn2", "xpda", "xpdb", "xstbn", "xo1n", "xo2n", "xmoff"]
COMPARATOR_HALF_N = ["xsw1", "xsw3", "TAP", "xs1n1", "xs1n2", "xb1n", "xr1", "xr3", "xl5"]
PARTNER = {"xmt1": "xmt4", "xmt2": "xmt3", "xs1p1": "xs2p1", "xs1p2": "xs2p2", "xb1p": "xb2p", "xl3": "xl4",
           "xl1": "xl2", "xsw1": "xsw2", "xsw3": "xsw4", "xs1n1": "xs2n1", "xs1n2": "xs2n2", "xb1n": "xb2n",
           "xr1": "xr2", "xr3": "xr4", "xl5": "xl6", "xm1a": "xm2a", "xm2b": "xm1b", "xcla": "xclb"}
PAIR_TOP = ["DUMMY", "xm1a"]
PAIR_BOTTOM = ["DUMMY", "xm2b"]

# The comparator's nets that leave its band run down trunks on its axis, in this order.
CENTRAL = ["xcmp_pb", "xcmp_xa", "xcmp_tail", "xcmp_xb", "xcmp_pa"]
CENTRAL_PITCH = 1.0

# Tracks of the comparator's channels: the two nets of a pair share one height, mirrored.
# The latch outputs lie between the two supply tracks, so that each has one quiet neighbour of the same length.
COMPARATOR_ORDER = [("xcmp_s1x", "xcmp_s2x"), "xcmp_q", "xcmp_qb", ("xcmp_opb", "xcmp_onb"), "xcmp_ltail", "xcmp_strb",
                    ("xcmp_l1", "xcmp_l2"), ("xcmp_pb", "xcmp_pa"), "avdd", ("xcmp_op", "xcmp_on"), "vss",
                    "xcmp_xa", "xcmp_xb", ("hld", "fol"), "xcmp_tail",
                    "xcmp_straight", "xcmp_crossed", "xcmp_straight_p", "xcmp_crossed_p"]
PAIR_ORDER = ["xcmp_pb", "xcmp_xa", "xcmp_tail", "xcmp_xb", "xcmp_pa"]

# The latch outputs each reach both halves, so their two tracks change places at the axis.
TWISTED = ("xcmp_op", "xcmp_on")
TWIST_REACH = 3.0
TWIST_BALANCE = 0.55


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


class Spacer:
    """The column that the comparator's own trunks run down, kept free in each of its rows."""

    def __init__(self, width):
        self.left, self.right, self.height, self.pmos = 0.0, width, 0.0, False

    def draw(self, frame, x):
        return []


# Rows and channels

class Row:
    def __init__(self, items, well=None):
        self.items, self.well = items, well
        self.anchor = next((index for index, item in enumerate(items) if isinstance(item, Spacer)), None)
        self.places, x = [], 0.0
        for item in items:
            self.places.append(x - item.left)
            x += item.right - item.left + ITEM_GAP
        self.width = x - ITEM_GAP
        self.height = max(item.height for item in items)

    def start(self, right, axis):
        """Left edge: flush with the spine side, or with the spacer centred on the comparator's axis."""
        if self.anchor is None:
            return right - self.width
        return axis - self.places[self.anchor] - self.items[self.anchor].right / 2

    def reach(self):
        """Width from the comparator's axis to the row's right end."""
        return self.width - self.places[self.anchor] - self.items[self.anchor].right / 2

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

    def nets(self, layout):
        scratch = layout.create_cell("scratch")
        found = {terminal.net for terminal in self.draw(Canvas(layout, scratch), 0.0, 0.0, True)}
        layout.delete_cell(scratch.cell_index())
        return found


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


def twist(canvas, terminals, nets, upper, lower, axis):
    """Two cross-coupled nets on two tracks that change places at the axis, so that each half sees both alike.

    The first net runs on the upper track left of the axis and on the lower one right of it; the
    second the other way. The first steps down on Metal4 at the left edge of the column, and the
    second crosses over it on Metal5 and steps up at the right edge.
    """
    first, second = nets
    left_step, right_step = axis - TWIST_REACH, axis + TWIST_REACH
    bridge_start = left_step - 0.7
    segments = {first: [(upper, -1), (lower, 1)], second: [(lower, -1), (upper, 1)]}
    for net, parts in segments.items():
        for level, side in parts:
            own = [terminal for terminal in terminals if terminal.net == net and (terminal.x - axis) * side > 0]
            for terminal in own:
                stub(canvas, terminal, level)
            xs = [terminal.x for terminal in own]
            if side < 0:
                end = left_step if net == first else bridge_start
                # Lengthen the second net's lower run at its far end, so that both nets keep the same
                # capacitance to VSS. The share was found on the extracted core, between 0.5 and 0.6.
                reach = 0.0 if net == first else TWIST_BALANCE * (right_step - bridge_start)
                canvas.box(METAL[3], min(xs + [end]) - 0.2 - reach, level - WIRE / 2, end + 0.2, level + WIRE / 2)
            else:
                start = left_step if net == first else right_step
                canvas.box(METAL[3], start - 0.2, level - WIRE / 2, max(xs + [start]) + 0.2, level + WIRE / 2)

    # step the first net down at the left edge of the column
    canvas.square(VIA[3], left_step, upper, VIA_SIZE)
    canvas.box(METAL[4], left_step - WIRE / 2, lower - 0.15, left_step + WIRE / 2, upper + 0.15)
    canvas.square(VIA[3], left_step, lower, VIA_SIZE)

    # bridge the second net over it on Metal5 and step it up at the right edge
    canvas.square(VIA[3], bridge_start, lower, VIA_SIZE)
    for x in (bridge_start, right_step):
        canvas.rect(METAL[4], x, lower, *UPPER_PAD)
        canvas.square(VIA[4], x, lower, VIA_SIZE)
    canvas.box(METAL[5], bridge_start - 0.2, lower - WIRE / 2, right_step + 0.2, lower + WIRE / 2)
    canvas.box(METAL[4], right_step - WIRE / 2, lower - 0.15, right_step + WIRE / 2, upper + 0.15)
    canvas.square(VIA[3], right_step, upper, VIA_SIZE)


def channel(canvas, terminals, top, order=(), axis=None):
    """One Metal3 track for each net of the channel, from its first stub to its last.

    The order lists nets, or pairs of nets that share one track height, left and right of the
    comparator's axis. Nets that it does not list come first, nearest the upper row.
    """
    def place(net):
        own = [terminal for terminal in terminals if terminal.net == net]
        return sum(not terminal.down for terminal in own) / len(own), min(terminal.x for terminal in own)

    # order the tracks so that nets of the upper row lie nearest it, and those of the lower row nearest that
    present = {terminal.net for terminal in terminals}
    listed = [tuple(net for net in (entry if isinstance(entry, tuple) else (entry,)) if net in present) for entry in order]
    listed = [entry for entry in listed if entry]
    named = {net for entry in listed for net in entry}
    levels = [(net,) for net in sorted(present - named, key=place)] + listed
    tracks, y = {}, top + TRACK_PITCH
    for entry in levels:
        quiet = QUIET_GAP if set(entry) & QUIET else 0.0
        y -= TRACK_PITCH + quiet
        if entry == TWISTED:
            twist(canvas, terminals, entry, y, y - TRACK_PITCH, axis)
            y -= TRACK_PITCH
            continue
        for net in entry:
            xs = [terminal.x for terminal in terminals if terminal.net == net]
            tracks[net] = [y, min(xs), max(xs)]
            for terminal in terminals:
                if terminal.net == net:
                    stub(canvas, terminal, y)
        y -= quiet
    return tracks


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
        driver.append((Row(with_taps(kit, upper, "avdd", True), well=True), Row(with_taps(kit, lower, "vss", False)), ()))
    chain = [Resistor(kit, n, devices[n]) for n in names if n.startswith("xrc.") and devices[n]["model"] in ("rppd", "rhigh")]
    charge = [Capacitor(kit, n, devices[n]) for n in names if kind(n, "xrc.", "cap_cmim")]

    # mirror the comparator about a column for its trunks
    column = Spacer(2 * CENTRAL_PITCH * (len(CENTRAL) // 2) + 3.0)

    def halves(shared, half, taps=None):
        first = [Tap(kit, *taps) if n == "TAP" else mos("xcmp." + n) for n in half]
        second = [Tap(kit, *taps) if n == "TAP" else mos("xcmp." + PARTNER[n]).mirrored() for n in reversed(half)]
        if taps:
            return with_taps(kit, [mos("xcmp." + n) for n in shared], *taps) + with_taps(kit, first, *taps) + [column] + \
                with_taps(kit, second[::-1], *taps)[::-1]
        return first + [column] + second

    dummies = [name for name in devices if name.startswith("xcmp.xmd")]
    tail = devices["xcmp.xm1a"]["nets"][3]

    def quad(order):
        devices_ = [mos(dummies.pop(0)) if name == "DUMMY" else mos("xcmp." + name) for name in order]
        partners = [mos(dummies.pop(0)).mirrored() if name == "DUMMY" else mos("xcmp." + PARTNER[name]).mirrored()
                    for name in reversed(order)]
        return [Tap(kit, tail, True)] + devices_ + [column] + partners + [Tap(kit, tail, True)]

    loads = [n for n in names if kind(n, "xcmp.", "rppd")]
    loads = Group([Resistor(kit, loads[0], devices[loads[0]], lying=True),
                   Resistor(kit, loads[1], devices[loads[1]], lying=True, offset=(2.5, 3.0))], 3.0)

    # turn the loads so that their outputs face the axis and VSS takes the long way
    for load in loads.members:
        load.nets.sort(key=lambda net: net != "vss")
    caps = [Capacitor(kit, "xcmp.xcla", devices["xcmp.xcla"]), column, Capacitor(kit, "xcmp.xclb", devices["xcmp.xclb"])]

    bands = driver + [
        (Row([Chain(kit, chain, None)]), Row(charge), ()),
        (Row(halves(COMPARATOR_SHARED_P, COMPARATOR_HALF_P, ("avdd", True)), well=True),
         Row(halves(COMPARATOR_SHARED_N, COMPARATOR_HALF_N, ("vss", False))), COMPARATOR_ORDER),
        (Row(quad(PAIR_TOP), well=True), Row(quad(PAIR_BOTTOM), well=True), PAIR_ORDER),
        (Row([loads, column]), Row(caps), ()),
    ]
    if dummies:
        raise SystemExit(f"error: dummies left over: {', '.join(dummies)}")

    # stack the bands from the top down, every row flush with the spine side or centred on the axis
    right = max(row.width for band in bands for row in band[:2] if row.anchor is None)
    axis = right - max(row.reach() for band in bands for row in band[:2] if row.anchor is not None)
    y, tracks = 0.0, []
    for upper, lower, order in bands:
        base = y - upper.height - 1.0
        terminals = upper.draw(canvas, upper.start(right, axis), base, True)
        first_track = base + DRAIN_Y - LEVEL_STEP - UPPER_MARGIN
        nets = {terminal.net for terminal in terminals} | lower.nets(layout)
        lower_base = first_track - (len(nets) - 1) * TRACK_PITCH - QUIET_GAP * len(nets & QUIET) * 2 - LOWER_MARGIN
        terminals += lower.draw(canvas, lower.start(right, axis), lower_base, False)
        tracks.append(channel(canvas, terminals, first_track, order, axis))
        y = lower_base - lower.height - 1.0 - BAND_GAP

    # join each net's channels on a Metal4 trunk, beside the rows or on the comparator's axis
    spine = right + SPINE_GAP
    trunks = {net: axis + (index - len(CENTRAL) // 2) * CENTRAL_PITCH for index, net in enumerate(CENTRAL)}
    shared = sorted({net for found in tracks for net in found if sum(net in other for other in tracks) > 1} - set(CENTRAL),
                    key=lambda net: (SPINE_ORDER.index(net) if net in SPINE_ORDER else -1, net))
    x = spine
    for net in shared:
        x += QUIET_GAP if net in QUIET else 0.0
        trunks[net] = x
        x += TRACK_PITCH + (QUIET_GAP if net in QUIET else 0.0)
    drawn = {}
    for found in tracks:
        spans = {}
        for net, (track_y, x1, x2) in found.items():
            if net in trunks and sum(net in other for other in tracks) > 1:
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

    # label every net on its first track
    labelled = set()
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
