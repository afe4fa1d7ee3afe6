"""Synthesised ramtof_ctrl for leakage and power figures"""
import re
import subprocess
from collections import Counter

from liberty import leakage_nw, liberty_path
from spicerun import ROOT, SimulationError


def synthesize(env, corner):
    """Map the RTL onto the hd library of one Liberty corner with yosys."""
    liberty = liberty_path(corner)
    netlist = env["dir"] / "ramtof_ctrl_synth.v"
    script = "; ".join([
        "read_slang %s" % (ROOT / "rtl" / "ramtof_ctrl.sv"),
        "synth -top ramtof_ctrl -flatten",
        "dfflibmap -liberty %s" % liberty,
        "abc -liberty %s" % liberty,
        "opt_clean",
        "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "write_verilog -noattr %s" % netlist,
    ])
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise SimulationError("yosys failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    print("%s: logic synthesised on %s" % (env["corner"], liberty.name), flush=True)
    return netlist, liberty


def cell_counts(netlist):
    """Count the library cells instantiated in a flat netlist."""
    counts = Counter(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", netlist.read_text(), re.M))
    if not counts:
        raise SimulationError("no library cell found in %s" % netlist)
    return counts


def leakage_ua(netlist, liberty, vdd):
    """Sum of every cell's worst-state leakage, as supply current."""
    text = liberty.read_text()
    counts = cell_counts(netlist)
    total_nw = sum(n * leakage_nw(text, cell) for cell, n in counts.items())
    flops = sum(n for cell, n in counts.items() if "df" in cell)
    return total_nw * 1e-3 / vdd, sum(counts.values()), flops


CLOCK_PORTS = ("REF", "CK0", "CK8", "CKR", "SCKL")
WIRE_PER_SINK_FF = 2.0
BUFFERS = ((8, "sky130_fd_sc_hd__clkbuf_2"), (24, "sky130_fd_sc_hd__clkbuf_4"),
           (48, "sky130_fd_sc_hd__clkbuf_8"), (None, "sky130_fd_sc_hd__clkbuf_16"))


def add_clock_tree(text, ports=CLOCK_PORTS):
    """Drive every load of each clock port from one kit clock buffer, as a clock tree would.

    Returns the new netlist text and, for each port, its buffered net and sink count. The
    buffer is sized by fanout; a routed tree has more stages, so this is an estimate.
    """
    if "endmodule" not in text:
        raise SimulationError("netlist has no endmodule")
    trees = {}
    for port in ports:
        pattern = re.compile(r"\.(\w+)\(%s\)" % re.escape(port))
        sinks = len(pattern.findall(text))
        if sinks == 0:
            raise SimulationError("clock port %s drives no cell" % port)
        net = port + "_tree"
        text = pattern.sub(lambda match: ".%s(%s)" % (match.group(1), net), text)
        cell = next(name for limit, name in BUFFERS if limit is None or sinks <= limit)
        instance = "  %s tree_%s (\n    .A(%s),\n    .X(%s)\n  );\n" % (cell, port.lower(), port, net)
        text = text.replace("endmodule", instance + "endmodule", 1)
        header = text.index(";") + 1
        text = text[:header] + "\n  wire %s;" % net + text[header:]
        trees[port] = (net, sinks)
    return text, trees
