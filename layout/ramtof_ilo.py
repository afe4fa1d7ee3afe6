# ramtof_ilo layout
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Block, Canvas, read_devices, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OUT = ROOT / "build" / "gds" / "ramtof_ilo.gds"

ROW_GAP = 1000      # between the two rows' channels
SPINE = 1000        # pitch of the supply and bias straps

RAILS = ["VSS", "VDD", "RUN", "NB", "PB"]
# bottom first; the phases take the tracks next to the devices, for short risers
# and keep an empty track between each other, for less coupling
SLICE_TRACKS = ["INN", "", "OUTN", " ", "INP", "  ", "OUTP", "   ", "VPA", "VPB", "VNA", "VNB",
                "POT", "POA", "POB", "INJ", "VSS", "VDD", "RUN", "NB", "PB"]
# starve devices outside, so the phase tracks stay short
STAGE_P = ["XM1", "XM2", "XM5", "XM9", "XM14", "XM11", "XM7"]
STAGE_N = ["XM6", "XM10", "XM13", "XM12", "XM8", "XM3", "XM4"]
PULSE_P = ["XM1", "XM3", "XM5", "XM6", "XM7", "XM8", "XM12", "XM14", "XM15"]
PULSE_N = ["XM2", "XM4", "XM9", "XM10", "XM11", "XM13", "XM16"]
PULSE_TRACKS = ["VP", "VN", "DLY", "S1", "S2", "PULSEB", "SUPPLY", "RUNB", "INJ",
                "REF", "VSS", "VDD", "RUN", "NB", "PB"]
LATCH_TRACKS = ["CK0", "CK8", "X", "Y", "TAIL", "VSS", "VDD", "RUN"]


def by_name(devices, names, what):
    table = {d["name"]: d for d in devices}
    if sorted(table) != sorted(names):
        raise ValueError("%s holds %s, the layout places %s" % (what, sorted(table), sorted(names)))
    return [table[n] for n in names]


def row(block, p_devices, n_devices, nets, dummy=False):
    """Place a p group and an n group, each with a tap at both ends."""
    def pins(device):
        if dummy:
            return {pin: device["b"] for pin in "dgs"}
        return {pin: nets.get(device[pin], device[pin]) for pin in "dgs"}

    block.tap("VDD", True)
    for device in p_devices:
        block.mos(device, pins(device))
    block.tap("VDD", True)
    block.group_gap()
    block.tap("VSS", False)
    for device in n_devices:
        block.mos(device, pins(device))
    block.tap("VSS", False)


def draw_slice(layout, name, stage, pickoff, kind):
    """One ring stage with its pick-off pair: kind is 'first', 'other' or 'dummy'."""
    block = Block(layout, name)
    nets = {}
    if kind != "first":
        nets = {"INJ": "VSS"}
    p_devices = by_name([d for d in stage if d["model"].startswith("pfet")], STAGE_P, "ramtof_ring_stage")
    n_devices = by_name([d for d in stage if d["model"].startswith("nfet")], STAGE_N, "ramtof_ring_stage")

    # pick-off inputs after the stage's n devices
    load = []
    for device, gate, drain in ((pickoff[0], "OUTP", "POA"), (pickoff[1], "OUTN", "POB")):
        copy = dict(device, g=gate, d=drain, s="POT")
        if kind != "first":
            copy.update(d="VSS", s="VSS")
        load.append(copy)
    row(block, p_devices, n_devices[:5] + load + n_devices[5:], nets, dummy=(kind == "dummy"))

    left = RAILS + ["INP", "INN"] + (["INJ", "POA", "POB", "POT"] if kind == "first" else [])
    right = RAILS + ["OUTP", "OUTN"]
    if kind == "dummy":
        left, right = RAILS, RAILS
    block.finish(SLICE_TRACKS, left=left, right=right)
    canvas = block.canvas

    block.stack_x = {}
    if kind == "first":
        for index, net in enumerate(["INJ", "POA", "POB", "POT"]):
            x = block.left + 800 + index * 800
            canvas.via2(x, block.track_y[net])
            canvas.via3(x, block.track_y[net])
            block.stack_x[net] = x
    return block


def draw_pulse(layout, devices):
    block = Block(layout, "ramtof_ilo_pulse")
    p_devices = by_name([d for d in devices if d["model"].startswith("pfet")], PULSE_P, "ramtof_pulse_gen")
    n_devices = by_name([d for d in devices if d["model"].startswith("nfet")], PULSE_N, "ramtof_pulse_gen")
    row(block, p_devices, n_devices, {})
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
    row(block, p_devices, n_devices, {})
    block.finish(LATCH_TRACKS, left=["CK0", "CK8"], right=["VSS", "VDD", "RUN", "X", "Y", "TAIL"])
    block.stack_x = {}
    for index, net in enumerate(["X", "Y", "TAIL"]):
        x = block.right - 300 - index * 800
        block.canvas.via2(x, block.track_y[net])
        block.canvas.via3(x, block.track_y[net])
        block.stack_x[net] = x
    return block


class Placed:
    """A block instance and its transformation."""

    def __init__(self, top, block, trans):
        self.block = block
        self.trans = trans
        top.cell.insert(db.CellInstArray(block.canvas.cell.cell_index(), trans))

    def point(self, x, y):
        p = self.trans * db.Point(x, y)
        return p.x, p.y

    def track(self, net, edge):
        x = {"left": self.block.left, "right": self.block.right}[edge]
        return self.point(x, self.block.track_y[net])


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
    """met2 out, met3 across at x_jog, met2 in; returns the length."""
    length = wire(canvas, "m2", a, (x_jog, a[1]), 130, path)
    canvas.via2(x_jog, a[1])
    length += wire(canvas, "m3", (x_jog, a[1]), (x_jog, b[1]), 200, path)
    canvas.via2(x_jog, b[1])
    return length + wire(canvas, "m2", (x_jog, b[1]), b, 130, path)


def twist(canvas, a, b, x_first, x_second, y_cross, upper, path):
    """A turn that changes columns at y_cross, over the other wire when upper."""
    length = wire(canvas, "m2", a, (x_first, a[1]), 130, path)
    canvas.via2(x_first, a[1])
    if not upper:
        length += wire(canvas, "m3", (x_first, a[1]), (x_first, y_cross), 200, path)
        length += wire(canvas, "m3", (x_first, y_cross), (x_second, y_cross), 200, path)
        length += wire(canvas, "m3", (x_second, y_cross), (x_second, b[1]), 200, path)
    else:
        low, high = y_cross
        length += wire(canvas, "m3", (x_first, a[1]), (x_first, low), 200, path)
        canvas.via3(x_first, low)
        length += wire(canvas, "m4", (x_first, low), (x_first, high), 200, path)
        length += wire(canvas, "m4", (x_first, high), (x_second, high), 200, path)
        canvas.via3(x_second, high)
        length += wire(canvas, "m3", (x_second, high), (x_second, b[1]), 200, path)
    canvas.via2(x_second, b[1])
    return length + wire(canvas, "m2", (x_second, b[1]), b, 130, path)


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


def main():
    stage = read_devices(CELLS / "ramtof_ring_stage.spice", "ramtof_ring_stage")
    pulse = read_devices(CELLS / "ramtof_pulse_gen.spice", "ramtof_pulse_gen")
    core = read_devices(CELLS / "ramtof_ilo.spice", "ramtof_ilo")
    phases = ["PH%d" % i for i in range(16)]
    pickoff = {}
    for k in range(1, 9):
        pair = [next(d for d in core if d["g"] == phases[k - 1]), next(d for d in core if d["g"] == phases[k + 7])]
        pickoff[k] = pair
    latch = [d for d in core if d["g"] not in phases]

    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "ramtof_ilo")
    print("drawing ramtof_ilo from cells/*.spice")

    first = draw_slice(layout, "ramtof_ilo_stage_first", stage, pickoff[1], "first")
    other = draw_slice(layout, "ramtof_ilo_stage", stage, pickoff[2], "other")
    dummy = draw_slice(layout, "ramtof_ilo_stage_dummy", stage, pickoff[2], "dummy")
    for k in range(3, 9):
        if [(d["w"], d["l"]) for d in pickoff[k]] != [(d["w"], d["l"]) for d in pickoff[2]]:
            raise ValueError("pick-off load of stage %d differs from stage 2" % k)
    width = other.right - other.left
    height = other.top - other.bottom

    # Every link is the gap plus one jog long, so the gap must hold the longest turn with its stubs.
    y = other.track_y
    jog = y["OUTP"] - y["INP"]
    mirror_top = 2 * other.top + ROW_GAP
    turn_n = mirror_top - y["OUTN"] - y["INN"]
    turn_cross = mirror_top - y["INN"] - y["OUTP"]
    gap = max(turn_n - jog + 1000, turn_cross - jog + 2600)
    gap = -(-gap // 100) * 100
    pitch = width + gap
    print("stage %.2f x %.2f um, 6 columns at %.2f um" % (width / 1e3, height / 1e3, pitch / 1e3))

    # folded ring: stage k above stage 9-k, dummies at both ends
    upper, lower = {}, {}
    for column in range(6):
        x = column * pitch
        k = column
        block_upper = first if k == 1 else (other if 1 < k < 5 else dummy)
        block_lower = other if 0 < k < 5 else dummy
        upper[column] = Placed(top, block_upper, db.Trans(db.Trans.M0, x - other.left, mirror_top))
        lower[column] = Placed(top, block_lower, db.Trans(db.Trans.M90, x + other.right, 0))
    stage_at = {k: upper[k] for k in range(1, 5)}
    stage_at.update({9 - c: lower[c] for c in range(1, 5)})

    # rails across every gap
    canvas = top
    for column in range(5):
        for net in RAILS:
            wire(canvas, "m2", upper[column].track(net, "right"), upper[column + 1].track(net, "left"), 130)
            wire(canvas, "m2", lower[column].track(net, "left"), lower[column + 1].track(net, "right"), 130)

    # stage-to-stage links, all of one length
    target = gap + jog
    lengths, paths = {}, {}
    for k in range(1, 8):
        if k == 4:
            continue
        src, dst = stage_at[k], stage_at[k + 1]
        edge_out, edge_in = "right", "left"
        a_p, b_p = src.track("OUTP", edge_out), dst.track("INP", edge_in)
        a_n, b_n = src.track("OUTN", edge_out), dst.track("INN", edge_in)
        middle = (a_p[0] + b_p[0]) // 2
        lengths[(k, "P")] = link(canvas, a_p, b_p, middle - 500, paths.setdefault((k, "P"), []))
        lengths[(k, "N")] = link(canvas, a_n, b_n, middle + 500, paths.setdefault((k, "N"), []))

    # turn from stage 4 to stage 5
    a_p, b_p = stage_at[4].track("OUTP", "right"), stage_at[5].track("INP", "left")
    a_n, b_n = stage_at[4].track("OUTN", "right"), stage_at[5].track("INN", "left")
    stub_p = snap((target - abs(a_p[1] - b_p[1])) / 2)
    stub_n = snap((target - abs(a_n[1] - b_n[1])) / 2)
    if stub_n < 500:
        raise ValueError("gap too narrow for the turn")
    lengths[(4, "P")] = link(canvas, a_p, b_p, a_p[0] + stub_p, paths.setdefault((4, "P"), []))
    lengths[(4, "N")] = link(canvas, a_n, b_n, a_n[0] + stub_n, paths.setdefault((4, "N"), []))

    # closing turn from stage 8 to stage 1, with the crossing
    a_7, b_7 = stage_at[8].track("OUTP", "right"), stage_at[1].track("INN", "left")
    a_15, b_15 = stage_at[8].track("OUTN", "right"), stage_at[1].track("INP", "left")
    stub = snap((target - abs(a_7[1] - b_7[1])) / 2)
    if stub < 1300:
        raise ValueError("gap too narrow for the crossing")
    outer, inner = a_7[0] - stub, a_7[0] - stub + 800
    low = a_7[1] + 300
    lengths[(8, "P")] = twist(canvas, a_7, b_7, outer, inner, low + 800, False, paths.setdefault((8, "P"), []))
    lengths[(8, "N")] = twist(canvas, a_15, b_15, inner, outer, (low, low + 1600), True, paths.setdefault((8, "N"), []))
    for (k, side), length in sorted(lengths.items()):
        print("link stage %d -> %d %s: %.3f um" % (k, k % 8 + 1, side, length / 1e3))
    if len(set(lengths.values())) > 2 or max(lengths.values()) - min(lengths.values()) > 10:
        raise ValueError("stage links differ in length: %s" % sorted(set(lengths.values())))

    # phase pins halfway along each link
    for (k, side), path in paths.items():
        phase = phases[k - 1] if side == "P" else phases[k + 7]
        layer, x, y = midpoint(path)
        half = 130 if layer == "m2" else 200
        top.box(layer + "pin", x - half, y - half, x + half, y + half)
        top.label(layer + "pin", phase, x, y)

    # pulse generator beside stage 1, pick-off latch beside stage 8
    spine = {net: -2000 - i * SPINE for i, net in enumerate(RAILS)}
    pulse_block = draw_pulse(layout, pulse)
    latch_block = draw_latch(layout, latch)
    x_end = min(spine.values()) - 1500
    band_top = upper[1].point(0, other.track_y[SLICE_TRACKS[0]])[1]
    pulse_y = band_top + 1000 - pulse_block.track_y[PULSE_TRACKS[0]]
    placed_pulse = Placed(top, pulse_block, db.Trans(db.Trans.R0, x_end - pulse_block.right, pulse_y))
    band_low = other.track_y[SLICE_TRACKS[0]]
    latch_y = band_low - 1000 + latch_block.track_y[LATCH_TRACKS[0]]
    placed_latch = Placed(top, latch_block, db.Trans(db.Trans.M0, x_end - latch_block.right, latch_y))

    # supply and bias straps
    ends = {net: [] for net in RAILS}
    for placed in (upper[0], lower[0]):
        for net in RAILS:
            edge = "left" if placed is upper[0] else "right"
            a = placed.track(net, edge)
            ends[net].append(a[1])
            wire(canvas, "m2", a, (spine[net], a[1]), 130)
            canvas.via2(spine[net], a[1])
    for placed, nets in ((placed_pulse, RAILS), (placed_latch, ["VSS", "VDD", "RUN"])):
        for net in nets:
            a = placed.track(net, "right")
            ends[net].append(a[1])
            wire(canvas, "m2", a, (spine[net], a[1]), 130)
            canvas.via2(spine[net], a[1])
    for net, ys in ends.items():
        x = spine[net]
        canvas.box("m3", x - 300, min(ys) - 200, x + 300, max(ys) + 200)
        canvas.box("m3pin", x - 300, max(ys) - 200, x + 300, max(ys) + 200)
        canvas.label("m3pin", net, x, max(ys))

    # injection pulse and pick-off nets in met4
    first_at = stage_at[1]
    x0, y0 = placed_pulse.point(pulse_block.stack_x["INJ"], pulse_block.track_y["INJ"])
    x1, y1 = first_at.point(first.stack_x["INJ"], first.track_y["INJ"])
    wire(canvas, "m4", (x0, y0), (x1, y0), 200)
    wire(canvas, "m4", (x1, y0), (x1, y1), 200)
    canvas.square("m4", x1, y0, 200)
    # Each pick-off net turns at its own level below the latch, the nearest stage
    # column lowest, so that no two met4 wires cross.
    pairs = [("POA", "X"), ("POB", "Y"), ("POT", "TAIL")]
    floor = placed_latch.point(0, latch_block.top)[1]
    for index, (near, far) in enumerate(pairs):
        xl, yl = placed_latch.point(latch_block.stack_x[far], latch_block.track_y[far])
        xs, ys = first_at.point(first.stack_x[near], first.track_y[near])
        level = floor - 800 * (index + 1)
        wire(canvas, "m4", (xl, yl), (xl, level), 200)
        wire(canvas, "m4", (xl, level), (xs, level), 200)
        wire(canvas, "m4", (xs, level), (xs, ys), 200)

    # ports on the outer blocks
    for placed, block, nets in ((placed_pulse, pulse_block, ["REF"]), (placed_latch, latch_block, ["CK0", "CK8"])):
        for net in nets:
            x, y = placed.track(net, "left")
            top.box("m2pin", x, y - 130, x + 400, y + 130)
            top.label("m2pin", net, x + 200, y)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    box = top.cell.bbox()
    print("wrote %s, %.1f x %.1f um" % (OUT.relative_to(ROOT), box.width() / 1e3, box.height() / 1e3))


if __name__ == "__main__":
    main()
