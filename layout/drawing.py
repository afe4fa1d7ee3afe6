# SKY130 drawing primitives
import math
import re
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvtp": (78, 44), "lvtn": (125, 44),
    "m2pin": (69, 16), "m3pin": (70, 16), "m4pin": (71, 16),
}

# Dimensions in nm
SD = 360            # source/drain length between gates
FINGER = 5000       # widest finger
TRACK = 550         # channel track pitch
GAP = 300           # space between elements in a row
GROUP_GAP = 1000    # space between the p and n groups
RISER = 260         # met1 riser width


def snap(value):
    return int(round(value / 5.0)) * 5


def nm(um):
    return snap(float(um) * 1000)


# Netlist

DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+(.*)$")


def read_devices(path, subckt):
    """Return the transistors of one subcircuit, in file order."""
    devices, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == subckt:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            match = DEVICE.match(line.strip())
            if match:
                name, d, g, s, b, model, rest = match.groups()
                params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", rest.split("$")[0]))
                devices.append({
                    "name": name, "d": d, "g": g, "s": s, "b": b, "model": model,
                    "w": nm(params["W"]), "l": nm(params["L"]),
                    "m": int(float(params.get("m", 1))) * int(float(params.get("nf", 1))),
                })
    if not devices:
        raise ValueError("no transistors in %s of %s" % (subckt, path))
    return devices


class Canvas:
    """A cell with rectangles by layer name."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.trans = db.Trans()

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(index).insert(shape.transformed(self.trans))

    def square(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))

    def via1(self, x, y):
        self.square("via", x, y, 75)
        self.square("m1", x, y, 130, 160)
        self.square("m2", x, y, 160, 130)

    def via2(self, x, y):
        self.square("m2", x, y, 185)
        self.square("via2", x, y, 100)
        self.square("m3", x, y, 200)

    def via3(self, x, y):
        self.square("m3", x, y, 250)
        self.square("via3", x, y, 100)
        self.square("m4", x, y, 200)

    def mcon(self, x, y):
        self.square("mcon", x, y, 85)


# Elements: a transistor or a tap, drawn with its pins facing up

class Element:
    def __init__(self, kind, nets, span, right, top, pins, p_side):
        self.kind = kind
        self.span = span          # diffusion or tap, left and right
        self.nets = nets          # pin -> net
        self.right = right        # right extent
        self.top = top            # highest shape
        self.pins = pins          # pin -> (x, y where the riser starts)
        self.p_side = p_side      # sits in the n-well


def fingers(width, limit=FINGER):
    count = max(1, math.ceil(width / limit - 1e-9))
    return count, snap(width / count)


def total_width(device):
    return device["w"] * device["m"] if device["m"] > 1 else device["w"]


def mos_advance(device, limit=FINGER):
    """Row length that draw_mos takes for a device, gap included."""
    count = fingers(total_width(device), limit)[0]
    return count * (SD + device["l"]) + SD + 350 + 185 + GAP


def draw_mos(canvas, x0, device, nets, limit=FINGER, drain_left=False):
    """Draw a folded transistor; gates joined below, sources above, drains in met1."""
    count, finger = fingers(total_width(device), limit)
    length = device["l"]
    pitch = SD + length
    right = x0 + count * pitch + SD
    p_type = device["model"].startswith("pfet")
    canvas.box("diff", x0, 0, right, finger)

    # contacts down each source and drain
    rows = max(1, (finger - 120 - 170) // 340 + 1)
    span = (rows - 1) * 340 + 170
    bottom = snap((finger - span) / 2 - 2.5)
    stripes = [x0 + SD // 2 + i * pitch for i in range(count + 1)]
    for x in stripes:
        for j in range(rows):
            canvas.square("licon", x, bottom + j * 340 + 85, 85)
    li_low, li_high = bottom - 80, bottom + span + 80

    # sources strapped in li1 above the diffusion
    bus_low, bus_high = finger + 250, finger + 480
    sources = stripes[0::2]
    # A single finger can take its drain on the left, away from the gate contact.
    if drain_left and count == 1:
        sources = stripes[1:]
    for x in sources:
        canvas.box("li", x - 85, li_low, x + 85, bus_high)
    canvas.box("li", sources[0] - 85, bus_low, sources[-1] + 85, bus_high)
    bus_y = (bus_low + bus_high) // 2
    canvas.mcon(sources[0], bus_y)
    canvas.box("m1", sources[0] - 130, bus_y - 145, sources[0] + 130, bus_y + 145)

    # drains strapped in met1 at the gate end, for short risers to the gate-side channel
    drains = [x for x in stripes if x not in sources]
    middle = bottom + 85
    for x in drains:
        canvas.box("li", x - 85, li_low, x + 85, li_high)
        canvas.mcon(x, middle)
    canvas.box("m1", drains[0] - 145, middle - 115, drains[-1] + 145, middle + 115)

    # gates joined by a poly bar with its contact to the right
    for i in range(count):
        gate = x0 + SD + i * pitch
        canvas.box("poly", gate, -500, gate + length, finger + 130)
    contact = right + 350
    canvas.box("poly", x0 + SD, -500, contact + 165, -200)
    canvas.square("licon", contact, -350, 85)
    canvas.square("npc", contact, -350, 185)
    canvas.box("li", contact - 85, -515, contact + 85, -185)
    canvas.mcon(contact, -350)

    # implants
    canvas.box("psdm" if p_type else "nsdm", x0 - 125, -125, right + 125, finger + 125)
    if device["model"].endswith("hvt"):
        canvas.box("hvtp", x0 - 180, -180, right + 180, finger + 180)
    if device["model"].endswith("lvt"):
        canvas.box("lvtn", x0 - 180, -180, right + 180, finger + 180)

    pins = {"s": (sources[0], bus_y - 145), "d": (drains[-1], middle - 115), "g": (contact, -495)}
    element = Element("mos", nets, (x0, right), contact + 185, bus_high + 40, pins, p_type)
    # met1 that a riser must cover at each pin, either way
    element.reach = {"s": (sources[0], bus_y - 145, bus_y + 145), "d": (drains[-1], middle - 115, middle + 115),
                     "g": (contact, -495, -205)}
    return element


def draw_tap(canvas, x0, net, p_side):
    """Draw a well or substrate tap (ntap in the n-well, ptap outside)."""
    height = 600
    canvas.box("tap", x0, 0, x0 + 410, height)
    x = x0 + 205
    canvas.square("licon", x, 300, 85)
    canvas.box("li", x - 85, 135, x + 85, 465)
    canvas.mcon(x, 300)
    canvas.box("nsdm" if p_side else "psdm", x0 - 125, -125, x0 + 535, height + 125)
    element = Element("tap", {"t": net}, (x0, x0 + 410), x0 + 410, height, {"t": (x, 155)}, p_side)
    element.reach = {"t": (x, 155, 445)}
    return element


class Row:
    """One row of a single device type with a tap at both ends, drawn in a cell of its own.

    The row has no wiring. Pins face a channel below (gates) or above (sources), and
    whoever places the row runs the risers.
    """

    def __init__(self, layout, name, devices, p_side, limit=FINGER, drain_left=False):
        self.canvas = Canvas(layout, name)
        self.devices = devices
        self.limit = limit
        self.elements = []
        x = 0
        for index in range(len(devices) + 2):
            if index in (0, len(devices) + 1):
                element = draw_tap(self.canvas, x, "body", p_side)
            else:
                element = draw_mos(self.canvas, x, devices[index - 1], {}, limit, drain_left)
                element.device = devices[index - 1]
            self.elements.append(element)
            x = element.right + GAP
        self.width = x - GAP
        self.bottom = -520
        self.top = max(e.top for e in self.elements)
        if p_side:
            high = self.elements[-1].span[1] + 180
            self.canvas.box("nwell", -180, -180, high, max(780, self.top - 340))


def row_length(devices, limit=FINGER):
    return sum(mos_advance(d, limit) for d in devices) + 2 * (410 + GAP) - GAP


class Block:
    """A row of elements with one met2 track for each net in a channel above.

    Every element pin rises in met1 to its net's track, so no two risers may share an x.
    """

    def __init__(self, layout, name):
        self.canvas = Canvas(layout, name)
        self.elements = []
        self.x = 0

    def mos(self, device, nets=None):
        nets = nets or {"d": device["d"], "g": device["g"], "s": device["s"]}
        element = draw_mos(self.canvas, self.x, device, nets)
        self.elements.append(element)
        self.x = element.right + GAP

    def tap(self, net, p_side):
        element = draw_tap(self.canvas, self.x, net, p_side)
        self.elements.append(element)
        self.x = element.right + GAP

    def group_gap(self):
        self.x += GROUP_GAP

    def finish(self, tracks, left=(), right=(), margin=500):
        """Draw wells, risers and tracks; tracks listed bottom first."""
        canvas = self.canvas
        p_elements = [e for e in self.elements if e.p_side]
        if p_elements:
            low = min(e.span[0] for e in p_elements) - 180
            high = max(e.span[1] for e in p_elements) + 180
            canvas.box("nwell", low, -180, high, max([780] + [e.top - 340 for e in p_elements if e.kind == "mos"]))

        self.left = -margin
        self.right = self.x - GAP + margin
        base = max(e.top for e in self.elements) + 600
        self.track_y = {net: base + i * TRACK for i, net in enumerate(tracks)}
        self.top = base + len(tracks) * TRACK + 200
        self.bottom = -800

        spans = {net: [] for net in tracks}
        for element in self.elements:
            for pin, (x, y) in element.pins.items():
                net = element.nets[pin]
                if net not in self.track_y:
                    raise ValueError("no track for net %s" % net)
                y_track = self.track_y[net]
                canvas.box("m1", x - RISER // 2, y, x + RISER // 2, y_track + 160)
                canvas.via1(x, y_track)
                spans[net].append(x)
        for net, xs in spans.items():
            if not xs and not (net in left and net in right):
                continue
            low = self.left if net in left else min(xs) - 215
            high = self.right if net in right else max(xs) + 215
            y = self.track_y[net]
            canvas.box("m2", low, y - 130, high, y + 130)
        return self
