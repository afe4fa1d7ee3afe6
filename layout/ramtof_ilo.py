# ramtof_ilo layout
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import FINGER, TRACK, Block, Canvas, Row, fingers, read_devices, row_length, snap, total_width  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OUT = ROOT / "build" / "gds" / "ramtof_ilo.gds"

SPINE = 1000        # pitch of the supply and bias straps
CLEAR = 450         # from a row's outline to its nearest track
LINK_CLEAR = 200    # the same on the gate side, where only risers run
LINK_TRACK = 350    # track pitch of the link channel, always used with an empty track between
MARGIN = 500        # slice edge beyond its widest row
STUB = 400          # shortest leg of a turn outside a slice
RISER_SPACE = 400   # met1 riser width and spacing
SWITCH_FINGER = 10000   # widest single finger in the switching rows

RAILS = ["VSS", "VDD", "RUN", "NB", "PB"]

# Channels of a slice, bottom first in the upper row. The link channel holds only the
# phases, outputs in the middle for short risers and an empty track between each. The
# outputs sit two tracks from the inputs, so every link has the same jog, the two jogs
# of a link never overlap, and the two turns at the fold ends nest apart.
CHANNELS = {
    "source_p": ["VDD", "RUN", "VPA", "VPB"],
    "link": ["INP", "", "OUTP", "", "OUTN", "", "INN"],
    "source_n": ["VSS", "INJ", "POT", "POA", "POB", "VNA", "VNB", "NB"],
    "starve": ["VSS", "PB", "VPA", "VPB"],
    "top": ["VDD"],
}
# slice from the bottom: rows with the channel below, the channel above, and whether the
# row is mirrored so that its gates face up
STACK = [
    ("switch_p", "source_p", "link", True),
    ("switch_n", "link", "source_n", False),
    ("starve_n", "source_n", "starve", False),
    ("starve_p", "starve", "top", False),
]
# inputs at the left, so the input tracks stay short
SWITCH_P = ["XM7", "XM5", "XM9", "XM11", "XM14"]
SWITCH_N = ["XM8", "XM6", "XM10", "XM12", "XM13"]
STARVE_P = ["XM1", "XM2"]
STARVE_N = ["XM3", "XM4"]

PULSE_P = ["XM1", "XM3", "XM5", "XM6", "XM7", "XM8", "XM12", "XM14", "XM15"]
PULSE_N = ["XM2", "XM4", "XM9", "XM10", "XM11", "XM13", "XM16"]
PULSE_TRACKS = ["VP", "VN", "DLY", "S1", "S2", "PULSEB", "SUPPLY", "RUNB", "INJ",
                "REF", "VSS", "VDD", "RUN", "NB", "PB"]
# X and Y switch in opposite directions, so their coupling counts twice: TAIL runs between them
# and the met4 runs between the latch and stage 1 keep this pitch
PICKOFF = ["X", "TAIL", "Y"]
PICKOFF_PITCH = 1600
LATCH_TRACKS = ["CK0", "CK8", "X", "TAIL", "Y", "VSS", "VDD", "RUN"]


def by_name(devices, names, what):
    table = {d["name"]: d for d in devices}
    if sorted(table) != sorted(names):
        raise ValueError("%s holds %s, the layout places %s" % (what, sorted(table), sorted(names)))
    return [table[n] for n in names]


def starve_limit(devices, width):
    """Widest finger that keeps a starve row within the switching rows' width."""
    limit = FINGER
    while row_length(devices, limit) > width and limit < max(d["w"] for d in devices):
        limit += 500
    return limit


class Slice:
    """Geometry of one stage: rows, channels and the x offset of each row."""

    def __init__(self, layout, stage, pickoff):
        p_devices = by_name([d for d in stage if d["model"].startswith("pfet")], SWITCH_P + STARVE_P,
                            "ramtof_ring_stage")
        n_devices = by_name([d for d in stage if d["model"].startswith("nfet")], SWITCH_N + STARVE_N,
                            "ramtof_ring_stage")
        table = {d["name"]: d for d in p_devices + n_devices}
        # The injector's drain takes OUTN, so that it shares its riser with the reset device above.
        table["XM13"] = dict(table["XM13"], d=table["XM13"]["s"], s=table["XM13"]["d"])

        # pick-off inputs after the stage's n devices
        loads = []
        for device, gate, drain in ((pickoff[0], "OUTP", "POA"), (pickoff[1], "OUTN", "POB")):
            loads.append(dict(device, g=gate, d=drain, s="POT", pickoff=True))
        switch_n = [table[n] for n in SWITCH_N] + loads
        switch_p = [table[n] for n in SWITCH_P]
        # One finger per switching device while it fits, so the p and n rows stay aligned
        # pin for pin and facing drains share a riser.
        switch_limit = min(SWITCH_FINGER, max(FINGER, max(d["w"] for d in switch_n + switch_p)))
        width = max(row_length(switch_n, switch_limit), row_length(switch_p, switch_limit))
        starve_p = [table[n] for n in STARVE_P]
        starve_n = [table[n] for n in STARVE_N]
        self.rows = {
            "switch_p": Row(layout, "ramtof_ilo_switch_p", switch_p, True, switch_limit, drain_left=True),
            "switch_n": Row(layout, "ramtof_ilo_switch_n", switch_n, False, switch_limit, drain_left=True),
            "starve_n": Row(layout, "ramtof_ilo_starve_n", starve_n, False, starve_limit(starve_n, width)),
            "starve_p": Row(layout, "ramtof_ilo_starve_p", starve_p, True, starve_limit(starve_p, width)),
        }

        # channels and rows from the bottom
        self.track_y, self.row_y = {}, {}
        y = 0
        self.track_y["source_p"] = [y + i * TRACK for i in range(len(CHANNELS["source_p"]))]
        last = self.track_y["source_p"][-1]
        for name, below, above, mirrored in STACK:
            row = self.rows[name]
            if mirrored:
                origin = last + CLEAR + row.top
                high = origin - row.bottom
            else:
                origin = last + (LINK_CLEAR if below == "link" else CLEAR) - row.bottom
                high = origin + row.top
            self.row_y[name] = origin
            first = high + (LINK_CLEAR if above == "link" else CLEAR)
            pitch = LINK_TRACK if above == "link" else TRACK
            self.track_y[above] = [first + i * pitch for i in range(len(CHANNELS[above]))]
            last = self.track_y[above][-1]
        self.bottom = -MARGIN
        self.top = last + MARGIN

        # shift each row until its risers clear those of the rows already placed
        self.row_x = {}
        placed = []
        for name, below, above, mirrored in STACK:
            dx = 0
            while True:
                trial = [(kind,) + r for kind in ("first", "other", "dummy") for r in self.risers(kind, name, dx)]
                if not any(clash(a, b) for a in trial for b in placed):
                    break
                dx += 50
                if dx > 20000:
                    raise ValueError("no place for row %s" % name)
            self.row_x[name] = dx
            placed += trial
        self.left = -MARGIN
        self.right = max(self.row_x[n] + self.rows[n].width for n in self.rows) + MARGIN

    def channels(self, kind):
        """Track names of each channel for one kind of slice ('first', 'other' or 'dummy')."""
        names = {c: list(nets) for c, nets in CHANNELS.items()}
        if kind == "dummy":
            for channel, nets in names.items():
                names[channel] = [(n if n in RAILS else "") for n in nets]
            names["link"][0] = "VDD"
            names["link"][-1] = "VSS"
        return names

    def rows_of(self, kind):
        return [s for s in STACK if kind != "dummy" or s[0].startswith("switch")]

    def nets(self, kind, element):
        """Pin to net of one element in one kind of slice."""
        if element.kind == "tap":
            return {"t": "VDD" if element.p_side else "VSS"}
        device = element.device
        if kind == "dummy":
            return {pin: device["b"] for pin in "dgs"}
        nets = {pin: device[pin] for pin in "dgs"}
        if kind == "other":
            nets = {pin: ("VSS" if net in ("INJ", "POA", "POB", "POT") else net) for pin, net in nets.items()}
        return nets

    def risers(self, kind, name, dx):
        """(x, low, high, net, channel, track) of every riser of one row, in slice coordinates."""
        entry = [s for s in STACK if s[0] == name][0]
        if entry not in self.rows_of(kind):
            return []
        _, below, above, mirrored = entry
        near, far = (above, below) if mirrored else (below, above)
        names = self.channels(kind)
        origin = self.row_y[name]
        result = []
        for element in self.rows[name].elements:
            for pin, net in self.nets(kind, element).items():
                x, low, high = element.reach[pin]
                sides = [near, far] if pin == "g" else [far, near]
                channel = next((c for c in sides if net in names[c]), None)
                if channel is None:
                    raise ValueError("row %s: no track for %s" % (name, net))
                track = self.track_y[channel][names[channel].index(net)]
                if mirrored:
                    low, high = origin - high, origin - low
                else:
                    low, high = origin + low, origin + high
                result.append((x + dx, min(low, track - 160), max(high, track + 160), net, channel, track))
        return result

    def tie_x(self, width):
        """x of the met3 ties and stacks: starve ties at the left, the rest at the right."""
        right = width - MARGIN
        stacks = {"VPA": 300, "VPB": 1100, "VDD": 300, "INJ": right - 700 - 3 * PICKOFF_PITCH}
        for index, net in enumerate(["POB", "POT", "POA"]):
            stacks[net] = right - 700 - index * PICKOFF_PITCH
        return stacks


def clash(a, b):
    """Two risers of one kind of slice, on different nets, too close."""
    if a[0] != b[0] or abs(a[1] - b[1]) >= RISER_SPACE:
        return False
    if a[4] == b[4]:
        return a[1] != b[1] and a[6] == b[6]
    return a[2] < b[3] + 140 and b[2] < a[3] + 140


def draw_slice(layout, geometry, kind):
    """One stage with its pick-off pair in a cell of its own."""
    canvas = Canvas(layout, "ramtof_ilo_stage_" + kind)
    names = geometry.channels(kind)
    for name, below, above, mirrored in geometry.rows_of(kind):
        trans = db.Trans(db.Trans.M0 if mirrored else db.Trans.R0, geometry.row_x[name], geometry.row_y[name])
        canvas.cell.insert(db.CellInstArray(geometry.rows[name].canvas.cell.cell_index(), trans))

    # risers and their vias
    spans = {}
    for name, _, _, _ in geometry.rows_of(kind):
        for x, low, high, net, channel, track in geometry.risers(kind, name, geometry.row_x[name]):
            canvas.box("m1", x - 130, low, x + 130, high)
            canvas.via1(x, track)
            spans.setdefault((channel, net), []).append(x)

    # ties between channels and the via stacks of stage 1
    width = geometry.right - geometry.left
    places = geometry.tie_x(width)
    stacks = {}
    ties = []
    if kind == "dummy":
        ties = [("VSS", "link", "source_n", places["INJ"]), ("VDD", "link", "source_p", places["VDD"])]
    else:
        ties = [("VPA", "source_p", "starve", places["VPA"]), ("VPB", "source_p", "starve", places["VPB"])]
    for net, first, second, x in ties:
        ys = [geometry.track_y[c][names[c].index(net)] for c in (first, second)]
        canvas.via2(x, ys[0])
        canvas.via2(x, ys[1])
        canvas.box("m3", x - 200, min(ys), x + 200, max(ys))
        spans.setdefault((first, net), []).append(x)
        spans.setdefault((second, net), []).append(x)
    if kind == "first":
        for net, channel in (("INJ", "source_n"), ("POA", "source_n"), ("POB", "source_n"), ("POT", "source_n")):
            y = geometry.track_y[channel][names[channel].index(net)]
            canvas.via2(places[net], y)
            canvas.via3(places[net], y)
            spans.setdefault((channel, net), []).append(places[net])
            stacks[net] = (places[net], y)

    # tracks: rails across the slice, inputs to the left edge, outputs to the right edge
    for channel, nets in names.items():
        for index, net in enumerate(nets):
            if not net:
                continue
            y = geometry.track_y[channel][index]
            xs = spans.get((channel, net), [])
            low = min(xs) - 215 if xs else None
            high = max(xs) + 215 if xs else None
            if net in RAILS and not (channel == "link" and net in ("VDD", "VSS")):
                low, high = geometry.left, geometry.right
            elif net in ("INP", "INN"):
                low = geometry.left
            elif net in ("OUTP", "OUTN"):
                high = geometry.right
            if low is None:
                continue
            canvas.box("m2", low, y - 130, high, y + 130)
    canvas.stacks = stacks
    return canvas


def draw_pulse(layout, devices):
    block = Block(layout, "ramtof_ilo_pulse")
    p_devices = by_name([d for d in devices if d["model"].startswith("pfet")], PULSE_P, "ramtof_pulse_gen")
    n_devices = by_name([d for d in devices if d["model"].startswith("nfet")], PULSE_N, "ramtof_pulse_gen")
    group(block, p_devices, n_devices)
    block.finish(PULSE_TRACKS, left=["REF"], right=RAILS + ["INJ"])
    x = block.right - 300
    block.canvas.via2(x, block.track_y["INJ"])
    block.canvas.via3(x, block.track_y["INJ"])
    block.stack_x = {"INJ": x}
    return block


def draw_latch(layout, devices):
    block = Block(layout, "ramtof_ilo_pickoff")
    p_devices = [d for d in devices if d["model"].startswith("pfet")]
    n_devices = [d for d in devices if d["model"].startswith("nfet")]
    group(block, p_devices, n_devices)
    block.finish(LATCH_TRACKS, left=["CK0", "CK8"], right=["VSS", "VDD", "RUN", "X", "Y", "TAIL"])
    block.stack_x = {}
    for index, net in enumerate(PICKOFF):
        x = block.right - 300 - index * PICKOFF_PITCH
        block.canvas.via2(x, block.track_y[net])
        block.canvas.via3(x, block.track_y[net])
        block.stack_x[net] = x
    return block


def group(block, p_devices, n_devices):
    """Place a p group and an n group, each with a tap at both ends."""
    block.tap("VDD", True)
    for device in p_devices:
        block.mos(device)
    block.tap("VDD", True)
    block.group_gap()
    block.tap("VSS", False)
    for device in n_devices:
        block.mos(device)
    block.tap("VSS", False)


def wire(canvas, layer, a, b, half, path=None):
    """A straight wire between two points on one axis."""
    (x0, y0), (x1, y1) = a, b
    if path is not None:
        path.append((layer, a, b))
    if x0 == x1:
        canvas.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    elif y0 == y1:
        canvas.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    else:
        raise ValueError("wire %s to %s is not straight" % (a, b))
    return abs(x1 - x0) + abs(y1 - y0)


def link(canvas, a, b, x_jog, path):
    """met2 out, met3 up or down at x_jog, met2 in; returns the length."""
    length = wire(canvas, "m2", a, (x_jog, a[1]), 130, path)
    canvas.via2(x_jog, a[1])
    length += wire(canvas, "m3", (x_jog, a[1]), (x_jog, b[1]), 200, path)
    canvas.via2(x_jog, b[1])
    return length + wire(canvas, "m2", (x_jog, b[1]), b, 130, path)


def midpoint(path):
    """Layer and point halfway along a wire."""
    half = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for _, a, b in path) / 2
    for layer, a, b in path:
        step = abs(b[0] - a[0]) + abs(b[1] - a[1])
        if half <= step:
            f = half / step
            return layer, snap(a[0] + f * (b[0] - a[0])), snap(a[1] + f * (b[1] - a[1]))
        half -= step
    raise ValueError("empty wire")


class Instance:
    """A block placed in the top cell."""

    def __init__(self, top, block, trans):
        self.trans = trans
        top.cell.insert(db.CellInstArray(block.canvas.cell.cell_index(), trans))

    def point(self, x, y):
        p = self.trans * db.Point(x, y)
        return p.x, p.y


class Placed:
    """A slice instance: the upper row as drawn, the lower row turned by 180 degrees."""

    def __init__(self, top, canvas, geometry, x, lower):
        self.geometry = geometry
        if lower:
            self.trans = db.Trans(db.Trans.R180, x + geometry.right, -TRACK)
        else:
            self.trans = db.Trans(db.Trans.R0, x - geometry.left, 0)
        top.cell.insert(db.CellInstArray(canvas.cell.cell_index(), self.trans))
        self.canvas = canvas

    def point(self, x, y):
        p = self.trans * db.Point(x, y)
        return p.x, p.y

    def track(self, channel, net, edge):
        """End of a track at the slice's own left or right edge."""
        geometry = self.geometry
        x = {"left": geometry.left, "right": geometry.right}[edge]
        return self.point(x, geometry.track_y[channel][CHANNELS[channel].index(net)])


def main():
    stage = read_devices(CELLS / "ramtof_ring_stage.spice", "ramtof_ring_stage")
    pulse = read_devices(CELLS / "ramtof_pulse_gen.spice", "ramtof_pulse_gen")
    core = read_devices(CELLS / "ramtof_ilo.spice", "ramtof_ilo")
    phases = ["PH%d" % i for i in range(16)]
    pickoff = {}
    for k in range(1, 9):
        pickoff[k] = [next(d for d in core if d["g"] == phases[k - 1]), next(d for d in core if d["g"] == phases[k + 7])]
    for k in range(2, 9):
        if [(d["w"], d["l"]) for d in pickoff[k]] != [(d["w"], d["l"]) for d in pickoff[1]]:
            raise ValueError("pick-off load of stage %d differs from stage 1" % k)
    latch = [d for d in core if d["g"] not in phases]

    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "ramtof_ilo")
    print("drawing ramtof_ilo from cells/*.spice")

    geometry = Slice(layout, stage, pickoff[1])
    cells = {kind: draw_slice(layout, geometry, kind) for kind in ("first", "other", "dummy")}
    width = geometry.right - geometry.left
    height = geometry.top - geometry.bottom
    print("stage %.2f x %.2f um, rows shifted by %s nm" % (width / 1e3, height / 1e3, geometry.row_x))
    for name in ("starve_p", "starve_n"):
        device = geometry.rows[name].devices[0]
        count, finger = fingers(total_width(device), geometry.rows[name].limit)
        print("%s: %d fingers of %.2f um" % (name, count, finger / 1e3))

    # Every link is one length: the turn at the fold ends sets it, and the column gap follows.
    y = dict(zip(CHANNELS["link"], geometry.track_y["link"]))
    jog = y["INP"] - y["OUTP"]
    if y["INN"] - y["OUTN"] != -jog:
        raise ValueError("the two links of a stage jog differently")
    # the lower row sits one track lower, so its channels stay apart from the upper row's
    farthest = max(y["OUTN"] + y["INN"], y["OUTN"] + y["INP"], y["OUTP"] + y["INP"], y["OUTP"] + y["INN"]) + TRACK
    target = farthest + 2 * STUB
    gap = target - abs(jog)
    pitch = width + gap
    print("6 columns at %.2f um, links %.2f um" % (pitch / 1e3, target / 1e3))

    # folded ring: stage k above stage 9-k, dummies at both ends
    upper, lower = {}, {}
    for column in range(6):
        x = column * pitch
        kind_upper = "dummy" if column in (0, 5) else ("first" if column == 1 else "other")
        kind_lower = "dummy" if column in (0, 5) else "other"
        upper[column] = Placed(top, cells[kind_upper], geometry, x, False)
        lower[column] = Placed(top, cells[kind_lower], geometry, x, True)
    stage_at = {k: upper[k] for k in range(1, 5)}
    stage_at.update({9 - c: lower[c] for c in range(1, 5)})

    # rails across every gap
    rails = [(c, n) for c in CHANNELS for n in CHANNELS[c] if n in RAILS]
    for column in range(5):
        for channel, net in rails:
            wire(top, "m2", upper[column].track(channel, net, "right"), upper[column + 1].track(channel, net, "left"), 130)
            wire(top, "m2", lower[column].track(channel, net, "left"), lower[column + 1].track(channel, net, "right"), 130)

    # links along the rows
    lengths, paths = {}, {}
    for k in list(range(1, 4)) + list(range(5, 8)):
        src, dst = stage_at[k], stage_at[k + 1]
        a_p, b_p = src.track("link", "OUTP", "right"), dst.track("link", "INP", "left")
        a_n, b_n = src.track("link", "OUTN", "right"), dst.track("link", "INN", "left")
        # Both jog apart right after leaving the stage, so across the gap the two wires run
        # on the outer tracks; their jogs share an x because they span different tracks.
        x_jog = a_p[0] + (STUB if b_p[0] > a_p[0] else -STUB)
        lengths[(k, "P")] = link(top, a_p, b_p, x_jog, paths.setdefault((k, "P"), []))
        lengths[(k, "N")] = link(top, a_n, b_n, x_jog, paths.setdefault((k, "N"), []))

    # turns at both fold ends, nested, each leg long enough to make up the length
    turns = [
        (4, "P", stage_at[4].track("link", "OUTP", "right"), stage_at[5].track("link", "INP", "left")),
        (4, "N", stage_at[4].track("link", "OUTN", "right"), stage_at[5].track("link", "INN", "left")),
        (8, "P", stage_at[8].track("link", "OUTP", "right"), stage_at[1].track("link", "INN", "left")),
        (8, "N", stage_at[8].track("link", "OUTN", "right"), stage_at[1].track("link", "INP", "left")),
    ]
    for k, side, a, b in turns:
        if a[0] != b[0]:
            raise ValueError("fold end of stage %d is not straight" % k)
        stub = snap((target - abs(a[1] - b[1])) / 2)
        if stub < STUB or stub > gap - STUB:
            raise ValueError("turn of stage %d needs a %d nm leg" % (k, stub))
        outward = 1 if k == 4 else -1
        lengths[(k, side)] = link(top, a, b, a[0] + outward * stub, paths.setdefault((k, side), []))
    for (k, side), length in sorted(lengths.items()):
        print("link stage %d -> %d %s: %.3f um" % (k, k % 8 + 1, side, length / 1e3))
    if max(lengths.values()) - min(lengths.values()) > 10:
        raise ValueError("stage links differ in length: %s" % sorted(set(lengths.values())))

    # phase pins halfway along each link
    for (k, side), path in paths.items():
        phase = phases[k - 1] if side == "P" else phases[k + 7]
        layer, x, y_pin = midpoint(path)
        half = 130 if layer == "m2" else 200
        top.box(layer + "pin", x - half, y_pin - half, x + half, y_pin + half)
        top.label(layer + "pin", phase, x, y_pin)

    # pulse generator beside stage 1, pick-off latch beside stage 8
    x_left = upper[0].point(geometry.left, 0)[0]
    spine = {net: x_left - 2000 - i * SPINE for i, net in enumerate(RAILS)}
    pulse_block = draw_pulse(layout, pulse)
    latch_block = draw_latch(layout, latch)
    x_end = min(spine.values()) - 1500
    # Their straps to the spine run beside those of the rows, so every strap keeps its own height.
    taken = [placed.track(c, n, "left")[1] for placed in (upper[0], lower[0]) for c, n in rails]

    def clear_of_rails(block, nets, sign, start):
        offset = start
        while any(abs(offset + sign * block.track_y[n] - y) < 600 for n in nets for y in taken):
            offset += sign * 50
        return offset

    offset = clear_of_rails(pulse_block, RAILS, 1, 2000 - pulse_block.bottom)
    placed_pulse = Instance(top, pulse_block, db.Trans(db.Trans.R0, x_end - pulse_block.right, offset))
    offset = clear_of_rails(latch_block, ["VSS", "VDD", "RUN"], -1, -2000 + latch_block.bottom)
    placed_latch = Instance(top, latch_block, db.Trans(db.Trans.M0, x_end - latch_block.right, offset))

    # supply and bias straps
    ends = {net: [] for net in RAILS}
    for placed in (upper[0], lower[0]):
        edge = "left" if placed is upper[0] else "right"
        for channel, net in rails:
            a = placed.track(channel, net, edge)
            ends[net].append(a[1])
            wire(top, "m2", a, (spine[net], a[1]), 130)
            top.via2(spine[net], a[1])
    for placed, block, nets in ((placed_pulse, pulse_block, RAILS), (placed_latch, latch_block, ["VSS", "VDD", "RUN"])):
        for net in nets:
            a = placed.point(block.right, block.track_y[net])
            ends[net].append(a[1])
            wire(top, "m2", a, (spine[net], a[1]), 130)
            top.via2(spine[net], a[1])
    for net, ys in ends.items():
        x = spine[net]
        top.box("m3", x - 300, min(ys) - 200, x + 300, max(ys) + 200)
        top.box("m3pin", x - 300, max(ys) - 200, x + 300, max(ys) + 200)
        top.label("m3pin", net, x, max(ys))

    # injection pulse and pick-off nets in met4
    first_at = stage_at[1]
    stacks = cells["first"].stacks
    x0, y0 = placed_pulse.point(pulse_block.stack_x["INJ"], pulse_block.track_y["INJ"])
    x1, y1 = first_at.point(*stacks["INJ"])
    wire(top, "m4", (x0, y0), (x1, y0), 200)
    wire(top, "m4", (x1, y0), (x1, y1), 200)
    # Each pick-off net turns at its own level below the latch, the leftmost stack highest,
    # so that no two met4 wires cross.
    pairs = [("POA", "X"), ("POT", "TAIL"), ("POB", "Y")]
    floor = placed_latch.point(0, latch_block.top)[1]
    for index, (near, far) in enumerate(pairs):
        xl, yl = placed_latch.point(latch_block.stack_x[far], latch_block.track_y[far])
        xs, ys = first_at.point(*stacks[near])
        level = floor - 800 - 2400 * index
        wire(top, "m4", (xl, yl), (xl, level), 200)
        wire(top, "m4", (xl, level), (xs, level), 200)
        wire(top, "m4", (xs, level), (xs, ys), 200)

    # ports on the outer blocks
    for placed, block, nets in ((placed_pulse, pulse_block, ["REF"]), (placed_latch, latch_block, ["CK0", "CK8"])):
        for net in nets:
            x, y_port = placed.point(block.left, block.track_y[net])
            top.box("m2pin", x, y_port - 130, x + 400, y_port + 130)
            top.label("m2pin", net, x + 200, y_port)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    box = top.cell.bbox()
    print("wrote %s, %.1f x %.1f um" % (OUT.relative_to(ROOT), box.width() / 1e3, box.height() / 1e3))


if __name__ == "__main__":
    main()
