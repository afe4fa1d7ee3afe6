"""Routed logic delays, leakage and power"""
import argparse
import hashlib
import itertools
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from liberty import CORNER_LIBERTY, LibertyError, block, cell_text, liberty_path
from spicerun import ROOT, SimulationError

ROUTED_JSON = ROOT / "flow" / "routed.json"
COMMAND = "python3 benches/routed.py FOLDER --write"
TOP = "ramtof_ctrl"
PREFIX = "sky130_fd_sc_hd__"

CLOCKS = ("REF", "CK0", "CK8", "CKR", "SCKL")
TREES = ("CK0", "CK8", "SCKL", "REF")
COUNTERS = {"A": ("count_a", "captured_a"), "B": ("count_b", "captured_b")}
CLOCK_PERIOD_NS = 4.0
# Input slew and output load of the flow's own constraints
INPUT_SLEW_NS = 0.15
OUTPUT_LOAD_PF = 0.01

# Liberty corners of the locked analog corners, and of the crossed corners' power-down runs
LIBERTIES = tuple(Path(name).stem for name in CORNER_LIBERTY.values()) + (
    "sky130_fd_sc_hd__ss_100C_1v60", "sky130_fd_sc_hd__ff_n40C_1v95", "sky130_fd_sc_hd__ff_100C_1v65")
POWER_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80"

# Cells with no Liberty view and no devices but well ties
PHYSICAL = re.compile(r"^sky130_fd_sc_hd__(fill_\d+|tap_\d+|tapvgnd2?_1|tapvpwrvgnd_1)$")

# Logic inputs in power-down with REF stopped. The rings sit in reset and the pick-offs, the stop
# pulse and LOCK rest low (pd bench at ff_1v98_105, schematic), and the pd bench checks these
# levels at every run. The sampler latches and every flop without a clear keep what the last
# conversion left, so they stay unknown.
PD_INPUTS = {"REF": "0", "PD": "1", "CK0": "0", "CK8": "0", "CKR": "0", "SCKL": "0", "LOCK": "0", "SQ": "x"}
PD_SETTLE_NS = 100


# Netlist

class Netlist:
    """Ports and cell instances of one flat gate-level module."""

    def __init__(self, text, top=TOP):
        match = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(top), text, re.S)
        if not match:
            raise SimulationError("module %s not found in the netlist" % top)
        body = match.group(1)
        self.ports = []
        for direction, width, names in re.findall(r"\b(input|output)\s+(?:wire\s+)?(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", body):
            for name in names.split(","):
                self.ports.append((direction, width.replace(" ", ""), name.strip()))
        if not self.ports:
            raise SimulationError("module %s has no ports" % top)
        self.cells = []
        instance = re.compile(r"^\s*(%s\w+)\s+(\\\S+\s|[A-Za-z_][\w$]*)\s*\((.*?)\)\s*;" % PREFIX, re.M | re.S)
        for cell, name, pins in instance.findall(body):
            connections = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?=,|$)", pins.strip(), re.S)}
            self.cells.append((cell, name.strip(), connections))
        if not self.cells:
            raise SimulationError("no %s cell in the netlist" % PREFIX.rstrip("_"))

    def add_placed(self, text):
        """Add the cells that only the placed design holds (taps, fill, decaps), from its DEF."""
        section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
        if not section:
            raise SimulationError("DEF has no COMPONENTS section")
        placed = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M)
        if len(placed) != int(section.group(1)):
            raise SimulationError("DEF lists %d components but holds %d" % (int(section.group(1)), len(placed)))
        known = {name.lstrip("\\").strip() for _, name, _ in self.cells}
        names = {name.replace("\\", "") for name, _ in placed}
        missing = known - names
        if missing:
            raise SimulationError("%d netlist cells are not in the DEF, %s first" % (len(missing), sorted(missing)[0]))
        added = [(cell, name.replace("\\", ""), {}) for name, cell in placed if name.replace("\\", "") not in known]
        self.cells += added
        return len(added)

    def flops_of(self, register):
        """Instances that hold the bits of one RTL register, found by their Q net or their own name."""
        pattern = re.compile(r"^\\?%s(\[\d+\])?($|[$_.])" % re.escape(register))
        found = [name for cell, name, pins in self.cells
                 if is_flop(cell) and (pattern.match(pins.get("Q", "")) or pattern.match(name.lstrip("\\")))]
        if not found:
            raise SimulationError("no flop of register %s in the netlist" % register)
        return found


def net_name(text):
    return text.strip().lstrip("\\").strip()


def is_flop(cell):
    return cell.startswith(PREFIX + "df") or cell.startswith(PREFIX + "edf") or cell.startswith(PREFIX + "sdf")


def pin_list(instances, pin):
    """A Tcl list of instance pins, braced so that bus brackets stay literal."""
    return "[list %s]" % " ".join("{%s/%s}" % (name.lstrip("\\").strip(), pin) for name in instances)


# Run folder

def run_files(folder):
    """Routed netlist, parasitics and placed design named by the flow's flow_outputs.json. The
    flow's own constraints are not read, because the timing here sets its own clocks."""
    folder = Path(folder)
    listing = folder / "flow_outputs.json"
    if not listing.exists():
        raise SimulationError("%s missing" % listing)
    try:
        outputs = json.loads(listing.read_text())
    except json.JSONDecodeError as error:
        raise SimulationError("%s unreadable: %s" % (listing, error))
    if not isinstance(outputs, dict) or not isinstance(outputs.get("netlist"), str) or "spef" not in outputs:
        raise SimulationError("%s names no netlist or no SPEF" % listing)

    def existing(name):
        path = Path(name) if Path(name).is_absolute() else folder / name
        if not path.exists():
            raise SimulationError("%s named by flow_outputs.json is missing" % path)
        return path

    files = {"netlist": existing(outputs["netlist"])}
    spef = outputs["spef"]
    if isinstance(spef, str):
        files["spef"] = {"nominal": existing(spef)}
    elif isinstance(spef, dict) and spef and all(isinstance(v, str) for v in spef.values()):
        files["spef"] = {corner: existing(name) for corner, name in spef.items()}
    else:
        raise SimulationError("%s: spef is neither a file nor a table of files" % listing)
    # Take the placed design beside the netlist when the listing does not name it
    files["def"] = existing(outputs.get("def") or str(files["netlist"].parent / "6_final.def"))
    return files


def spef_for(files, liberty):
    """The extraction that goes with a Liberty corner: slow RC with ss, fast RC with ff, and
    nominal with tt, or slow RC when the flow extracted no nominal corner."""
    process = Path(liberty).stem[len(PREFIX):].split("_")[0]
    extractions = files["spef"]
    if len(extractions) == 1:
        return next(iter(extractions.values()))
    choices = {"ss": ("slow",), "ff": ("fast",), "tt": ("nominal", "slow")}.get(process, ())
    for name in choices:
        if name in extractions:
            return extractions[name]
    raise SimulationError("no SPEF for %s among %s" % (Path(liberty).stem, ", ".join(sorted(extractions))))


# OpenSTA timing

def timing_script(netlist, spef, liberty, cells, ports):
    """OpenSTA commands for one Liberty corner; each report goes to its own file."""
    clocks = [port for port in CLOCKS if port in ports]
    lines = [
        "read_liberty %s" % liberty,
        "read_verilog %s" % netlist,
        "link_design %s" % TOP,
        "read_spef %s" % spef,
    ]
    # Time every domain against every other as one 4 ns clock, so the paths between the counters
    # and the stop pulse, which the flow's constraints leave asynchronous, are reported
    lines += ["create_clock -name %s -period %.1f [get_ports %s]" % (port.lower(), CLOCK_PERIOD_NS, port) for port in clocks]
    lines += [
        "set_propagated_clock [all_clocks]",
        "set_input_transition %.3f [all_inputs]" % INPUT_SLEW_NS,
        "set_load %.4f [all_outputs]" % OUTPUT_LOAD_PF,
        "set_output_delay 0 -clock ref [all_outputs]",
        "report_clock_latency -digits 4 > latency.txt",
    ]
    for counter, (source, capture) in COUNTERS.items():
        launch = pin_list(cells.flops_of(source), "CLK")
        target = pin_list(cells.flops_of(capture), "D")
        for kind in ("max", "min"):
            lines.append("report_checks -from [get_pins %s] -to [get_pins %s] -path_delay %s "
                         "-group_path_count 100 -endpoint_path_count 1 -format json > counter_%s_%s.json"
                         % (launch, target, kind, counter, kind))
    lines += [
        "report_checks -from [get_clocks ref] -to [all_outputs] -path_delay max -group_path_count 1000 "
        "-endpoint_path_count 1 -format json > outputs.json",
        "report_checks -from [get_clocks sckl] -to [get_ports ARM] -path_delay max -format json > arm.json",
        "exit",
    ]
    return "\n".join(lines) + "\n"


def read_latency(text):
    """Least and greatest insertion delay of each clock over every sink and both edges, in ns."""
    trees = {}
    for block in re.split(r"^Clock\s+", text, flags=re.M)[1:]:
        name = block.split()[0].upper()
        rows = re.findall(r"^\s*([-\d.]+)\s+([-\d.]+)\s+latency\s*$", block, re.M)
        edges = len(re.findall(r"^\s*\w+\s*->\s*\w+\s*$", block, re.M))
        if not rows or (edges and len(rows) != edges):
            raise SimulationError("clock latency report has no latency line for %s" % name)
        trees[name] = {"min": round(min(float(r[0]) for r in rows), 4), "max": round(max(float(r[1]) for r in rows), 4)}
    if not trees:
        raise SimulationError("clock latency report unreadable")
    return trees


def read_checks(text, what):
    """Paths of an OpenSTA JSON report."""
    try:
        checks = json.loads(text)["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SimulationError("%s report unreadable: %s" % (what, error))
    if not checks:
        raise SimulationError("%s report holds no path" % what)
    return checks


def launch_delay_ns(path):
    """Data arrival after the launching clock edge at its port."""
    return (path["data_arrival_time"] - path["source_clock_path"][0]["arrival"]) * 1e9


def clock_arrival_ns(points):
    """Insertion delay from a clock port to the last pin of a clock path."""
    return (points[-1]["arrival"] - points[0]["arrival"]) * 1e9


def counter_timing(longest, shortest, bits):
    """Count flop clock pin to capture flop D (clock-to-output and wire), with the clocks of both."""
    figures = {}
    for kind, paths in (("max", longest), ("min", shortest)):
        if len(paths) != bits:
            raise SimulationError("%d %s counter paths reported, expected %d" % (len(paths), kind, bits))
        figures[kind] = [(clock_arrival_ns(p["source_clock_path"]),
                          (p["data_arrival_time"] - p["source_clock_path"][-1]["arrival"]) * 1e9,
                          clock_arrival_ns(p["target_clock_path"]), p["margin"] * 1e9) for p in paths]
    both = figures["max"] + figures["min"]
    return {
        "clock_ns": {"min": round(min(f[0] for f in both), 4), "max": round(max(f[0] for f in both), 4)},
        "data_ns": {"min": round(min(f[1] for f in figures["min"]), 4), "max": round(max(f[1] for f in figures["max"]), 4)},
        "setup_ns": round(max(f[3] for f in figures["max"]), 4),
        "capture_clock_ns": {"min": round(min(f[2] for f in both), 4), "max": round(max(f[2] for f in both), 4)},
    }


def output_delays(paths, ports):
    """REF edge to each logic output, in ns; every output must have a path."""
    delays = {}
    for path in paths:
        delays[path["endpoint"]] = round(max(delays.get(path["endpoint"], 0.0), launch_delay_ns(path)), 4)
    missing = [port for port in ports if port not in delays]
    if missing:
        raise SimulationError("no path from REF to %s" % ", ".join(missing))
    return {port: delays[port] for port in ports}


def output_bits(netlist):
    bits = []
    for direction, width, name in netlist.ports:
        if direction != "output":
            continue
        if width:
            high, low = [int(x) for x in width.strip("[]").split(":")]
            bits += ["%s[%d]" % (name, k) for k in range(max(high, low), min(high, low) - 1, -1)]
        else:
            bits.append(name)
    return bits


def run_sta(script, folder, name):
    (folder / (name + ".tcl")).write_text(script)
    result = subprocess.run(["sta", "-no_init", "-exit", name + ".tcl"], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise SimulationError("OpenSTA failed on %s, see %s" % (name, folder / (name + ".log")))
    return result.stdout


def corner_timing(files, netlist, liberty, folder):
    """Clock trees, counter data and output delays at one Liberty corner."""
    ports = [name for _, _, name in netlist.ports]
    run_sta(timing_script(files["netlist"], spef_for(files, liberty), liberty, netlist, ports), folder, "timing")
    trees = read_latency(read_report(folder / "latency.txt"))
    missing = [clock for clock in TREES if clock not in trees]
    if missing:
        raise SimulationError("no clock latency for %s" % ", ".join(missing))
    counters = {}
    for counter, (source, _) in COUNTERS.items():
        longest = read_checks(read_report(folder / ("counter_%s_max.json" % counter)), "counter %s setup" % counter)
        shortest = read_checks(read_report(folder / ("counter_%s_min.json" % counter)), "counter %s hold" % counter)
        counters[counter] = counter_timing(longest, shortest, len(netlist.flops_of(source)))
    outputs = output_delays(read_checks(read_report(folder / "outputs.json"), "REF to output"), output_bits(netlist))
    arm = read_checks(read_report(folder / "arm.json"), "SCKL to ARM")
    return {
        "spef": spef_for(files, liberty).name,
        "clock_tree_ns": {clock: trees[clock] for clock in TREES},
        "counters": counters,
        "outputs_ns": outputs,
        "sckl_to_arm_ns": round(max(launch_delay_ns(path) for path in arm), 4),
    }


def read_report(path):
    if not path.exists():
        raise SimulationError("OpenSTA wrote no %s" % path.name)
    return path.read_text()


# Gate-level runs

def cell_models(liberty):
    models = Path(liberty).parent.parent / "verilog"
    return [str(models / "primitives.v"), str(models / (PREFIX.rstrip("_") + ".v"))]


def compile_and_run(sources, top, folder, done):
    """Compile a gate-level bench with the kit's functional models and run it."""
    # Give every flop 300 ps to its output, so that no clock race through the tree decides the run
    result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.3", "-o", top + ".vvp", "-s", top]
                            + [str(s) for s in sources], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("%s compile failed:\n%s" % (top, result.stderr[-2000:]))
    result = subprocess.run(["vvp", "-n", top + ".vvp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or done not in result.stdout:
        raise SimulationError("%s run failed:\n%s%s" % (top, result.stdout[-1000:], result.stderr[-1000:]))


def pd_bench(netlist, pins, inputs=PD_INPUTS, settle_ns=PD_SETTLE_NS):
    """A bench that holds the logic in power-down with REF stopped and prints every cell pin."""
    lines = ["`timescale 1ps/1ps", "module pd_state;"]
    for direction, width, name in netlist.ports:
        if direction == "input":
            if name not in inputs:
                raise SimulationError("no power-down level for input %s" % name)
            level = "0" if name == "PD" else inputs[name]
            lines.append("  reg %s %s = {%s{1'b%s}};" % (width, name, width_bits(width), level))
        else:
            lines.append("  wire %s %s;" % (width, name))
    lines += [
        "  integer out;",
        "  %s dut (.*);" % TOP,
        "",
        "  // Raise PD from low, so every asynchronous clear sees an edge",
        "  initial begin",
        "    #1000 PD = 1'b%s;" % inputs["PD"],
        "    #%d;" % (settle_ns * 1000),
        '    out = $fopen("pd_state.txt", "w");',
    ]
    for cell, name, connections in netlist.cells:
        for pin in pins.get(cell, ()) if connections else ():
            lines.append('    $fdisplay(out, "%s %s %%b", dut.%s.%s);' % (name.lstrip("\\").strip(), pin, verilog_name(name), pin))
    lines += ["    $fclose(out);", '    $display("power-down state written");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def width_bits(width):
    if not width:
        return 1
    high, low = [int(x) for x in width.strip("[]").split(":")]
    return abs(high - low) + 1


def verilog_name(name):
    name = name.strip()
    return name + " " if name.startswith("\\") else name


def read_pd_state(text, expected):
    """Pin levels of every cell from the power-down run: '0', '1' or 'x'."""
    state = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or fields[2].lower() not in ("0", "1", "x", "z"):
            raise SimulationError("unparsed line %d of the power-down state: %r" % (number, line))
        state.setdefault(fields[0], {})[fields[1]] = "x" if fields[2].lower() in ("x", "z") else fields[2]
    missing = [name for name in expected if name not in state]
    if missing:
        raise SimulationError("power-down state misses %d cells, %s first" % (len(missing), missing[0]))
    return state


# Liberty leakage by state

class LibertyCells:
    """Pins and state-dependent leakage of the cells of one Liberty file."""

    def __init__(self, path):
        self.path = Path(path)
        self.text = self.path.read_text()
        unit = re.search(r'leakage_power_unit\s*:\s*"?1?([munp]?W)"?', self.text)
        voltage = re.search(r"\bnom_voltage\s*:\s*([\d.]+)", self.text)
        if not unit or unit.group(1) != "nW" or not voltage:
            raise LibertyError("%s: leakage unit or nominal voltage missing" % self.path.name)
        self.voltage = float(voltage.group(1))
        self.cache = {}

    def cell(self, name):
        if name not in self.cache:
            body = cell_text(self.text, name)
            pins = {}
            for match in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', body):
                direction = re.search(r"\bdirection\s*:\s*\"?(\w+)", block(body, match.end()))
                pins[match.group(1)] = direction.group(1) if direction else ""
            states = []
            for match in re.finditer(r"\bleakage_power\s*\(\s*\)", body):
                group = block(body, match.end())
                value = re.search(r'\bvalue\s*:\s*"?([-+\d.eE]+)"?', group)
                when = re.search(r'\bwhen\s*:\s*"([^"]*)"', group)
                if not value:
                    raise LibertyError("leakage group of %s has no value" % name)
                states.append((when.group(1) if when else None, float(value.group(1))))
            total = re.search(r'cell_leakage_power\s*:\s*"?([-+\d.eE]+)"?', body)
            if not states and not total:
                raise LibertyError("no leakage for %s" % name)
            self.cache[name] = (pins, states, float(total.group(1)) if total else None)
        return self.cache[name]

    def leakage_nw(self, name, levels):
        """Leakage in the state given by the pin levels; an unknown pin takes its worst value."""
        _, states, total = self.cell(name)
        conditioned = [(when, value) for when, value in states if when]
        if not conditioned:
            return max([value for _, value in states] or [total]), True
        possible = [value for when, value in conditioned if may_hold(when, levels)]
        known = all(levels.get(pin) in ("0", "1") for when, _ in conditioned for pin in when_pins(when))
        if not possible:
            # A state that no group names takes the default group, or the worst named one
            defaults = [value for when, value in states if not when]
            if defaults:
                return max(defaults), known
            return max(value for _, value in conditioned), False
        return max(possible), known


def when_pins(expression):
    return sorted(set(re.findall(r"[A-Za-z_]\w*", expression)))


def may_hold(expression, levels):
    """True when some value of the unknown pins makes the Liberty condition true."""
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("*", " and ").replace("+", " or ")
    if re.search(r"[^\w\s()]", python):
        raise LibertyError("unsupported operator in when condition %r" % expression)
    pins = when_pins(expression)
    unknown = [pin for pin in pins if levels.get(pin) not in ("0", "1")]
    fixed = {pin: levels[pin] == "1" for pin in pins if pin not in unknown}
    for values in itertools.product((False, True), repeat=len(unknown)):
        scope = dict(fixed, **dict(zip(unknown, values)))
        if eval(python, {"__builtins__": {}}, scope):
            return True
    return False


def leakage_summary(netlist, state, liberty):
    """Leakage of every cell in its power-down state, with counts by cell type."""
    by_type = {}
    total = 0.0
    unknown = 0
    for cell, name, _ in netlist.cells:
        short = cell[len(PREFIX):]
        entry = by_type.setdefault(short, {"count": 0, "nw": 0.0})
        entry["count"] += 1
        if PHYSICAL.match(cell):
            continue
        value, known = liberty.leakage_nw(cell, state.get(name.lstrip("\\").strip(), {}))
        unknown += int(not known)
        entry["nw"] += value
        total += value
    for entry in by_type.values():
        entry["nw"] = round(entry["nw"], 3)
    counts = [cell for cell, _, _ in netlist.cells]
    return {
        "nw": round(total, 2),
        "voltage": liberty.voltage,
        "cells": sum(1 for cell in counts if not PHYSICAL.match(cell)),
        "flops": sum(1 for cell in counts if is_flop(cell)),
        "physical": sum(1 for cell in counts if PHYSICAL.match(cell)),
        "unknown_state": unknown,
        "by_type": dict(sorted(by_type.items())),
    }


def pd_leakage(files, netlist, folder, library):
    """Power-down state from a gate-level run, then each Liberty corner's leakage in that state."""
    cells = {}
    timing = LibertyCells(library / (POWER_LIBERTY + ".lib"))
    for cell, _, _ in netlist.cells:
        if cell not in cells and not PHYSICAL.match(cell):
            cells[cell] = [pin for pin, direction in timing.cell(cell)[0].items() if direction in ("input", "output")]
    (folder / "pd_state.v").write_text(pd_bench(netlist, cells))
    compile_and_run(cell_models(library / (POWER_LIBERTY + ".lib")) + [files["netlist"], folder / "pd_state.v"],
                    "pd_state", folder, "power-down state written")
    expected = [name.lstrip("\\").strip() for cell, name, connections in netlist.cells if connections and cells.get(cell)]
    state = read_pd_state((folder / "pd_state.txt").read_text(), expected)
    leakage = {}
    for name in LIBERTIES:
        path = library / (name + ".lib")
        if not path.exists():
            raise SimulationError("Liberty file %s missing" % path)
        leakage[name[len(PREFIX):]] = leakage_summary(netlist, state, LibertyCells(path))
        print("%s: power-down leakage %.1f nW over %d cells" % (name, leakage[name[len(PREFIX):]]["nw"], len(netlist.cells)), flush=True)
    return {"inputs": dict(PD_INPUTS), "settle_ns": PD_SETTLE_NS, "leakage": leakage}


# Power with the workload's activity

def logic_power(files, netlist, folder, library):
    """OpenSTA power of the routed netlist, its clock tree and parasitics at tt, every net
    annotated from a gate-level run of the workload."""
    liberty = library / (POWER_LIBERTY + ".lib")
    compile_and_run(cell_models(liberty) + [files["netlist"], ROOT / "benches" / "power_workload.sv"],
                    "power_workload", folder, "workload done")
    ports = [name for _, _, name in netlist.ports]
    script = "\n".join([
        "read_liberty %s" % liberty,
        "read_verilog %s" % files["netlist"],
        "link_design %s" % TOP,
        "read_spef %s" % spef_for(files, liberty),
    ] + ["create_clock -name %s -period %.1f [get_ports %s]" % (port.lower(), CLOCK_PERIOD_NS, port)
         for port in CLOCKS if port in ports and port != "SCKL"] + [
        "set_propagated_clock [all_clocks]",
        "set_input_transition %.3f [all_inputs]" % INPUT_SLEW_NS,
        "set_load %.4f [all_outputs]" % OUTPUT_LOAD_PF,
        "read_vcd -scope power_workload/dut workload.vcd",
        "report_activity_annotation",
        "report_power",
        "exit",
    ]) + "\n"
    report = run_sta(script, folder, "power")
    total, annotated, pins = sta_power(report)
    return {"liberty": POWER_LIBERTY[len(PREFIX):], "spef": spef_for(files, liberty).name, "logic_uw": round(total, 2), "annotated_pins": annotated, "pins": pins}


def sta_power(report, returncode=0):
    """Total power from an OpenSTA report, in uW; the activity of nearly every pin must come from the run."""
    match = re.search(r"^Total\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)", report, re.M)
    annotated = re.search(r"^vcd\s+(\d+)\s*$", report, re.M)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", report, re.M)
    if returncode != 0 or not match or not annotated or not missing:
        raise SimulationError("OpenSTA power report unreadable")
    annotated, missing = int(annotated.group(1)), int(missing.group(1))
    if missing > 0.02 * (annotated + missing):
        raise SimulationError("only %d of %d pins annotated from the workload" % (annotated, annotated + missing))
    print("power activity annotated on %d of %d pins" % (annotated, annotated + missing), flush=True)
    return float(match.group(4)) * 1e6, annotated, annotated + missing


# Generator

def generate(folder, work, library=None):
    """Every routed figure of one flow run."""
    files = run_files(folder)
    library = Path(library) if library else liberty_path("tt_1v80_25").parent
    netlist = Netlist(files["netlist"].read_text())
    print("routed netlist %s: %d cells" % (files["netlist"], len(netlist.cells)), flush=True)
    timing_netlist = Netlist(files["netlist"].read_text())
    added = netlist.add_placed(files["def"].read_text())
    print("placed design %s: %d more cells (taps, fill, decaps)" % (files["def"].name, added), flush=True)
    timing = {}
    for name in LIBERTIES:
        corner_folder = work / name
        corner_folder.mkdir(parents=True, exist_ok=True)
        timing[name[len(PREFIX):]] = corner_timing(files, timing_netlist, library / (name + ".lib"), corner_folder)
        print("%s: timing read" % name, flush=True)
    (work / "pd").mkdir(exist_ok=True)
    (work / "power").mkdir(exist_ok=True)
    return {
        "generated": "by benches/routed.py from a routed run of the stock flow; do not edit",
        "command": COMMAND.replace("FOLDER", str(folder)),
        "source": {"netlist": files["netlist"].name, "netlist_sha256": hashlib.sha256(files["netlist"].read_bytes()).hexdigest(),
                   "def": files["def"].name},
        "timing": timing,
        "power_down": pd_leakage(files, netlist, work / "pd", library),
        "power": logic_power(files, netlist, work / "power", library),
    }


def differences(old, new, prefix=""):
    """Keys whose values differ between two figure trees, the command line aside."""
    found = []
    for key in sorted(set(old) | set(new)):
        if not prefix and key == "command":
            continue
        name = prefix + key
        if key not in old or key not in new:
            found.append(name)
        elif isinstance(old[key], dict) and isinstance(new[key], dict):
            found += differences(old[key], new[key], name + ".")
        elif old[key] != new[key]:
            found.append(name)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="routed figures of a flow run")
    parser.add_argument("folder", help="flow run folder holding flow_outputs.json")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--write", action="store_true", help="write flow/routed.json")
    action.add_argument("--check", action="store_true", help="fail when flow/routed.json differs from the run")
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--work", type=Path, help="folder for the STA and Icarus runs")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as scratch:
            work = (args.work or Path(scratch)).resolve()
            work.mkdir(parents=True, exist_ok=True)
            figures = generate(Path(args.folder).resolve(), work)
            out = args.out or ROUTED_JSON
            if args.write:
                out.write_text(json.dumps(figures, indent=1) + "\n")
                print("wrote %s" % out)
                return 0
            committed = load(out)
            changed = differences(committed, figures)
            if changed:
                print("%s differs from the run in %s" % (out, ", ".join(changed)), file=sys.stderr)
                return 1
            print("%s matches the run" % out)
            return 0
    except (SimulationError, LibertyError) as error:
        print("routed: %s" % error, file=sys.stderr)
        return 1


# Readers for the benches

def load(path=None):
    path = Path(path or ROUTED_JSON)
    if not path.exists():
        raise SimulationError("%s missing; make it with %s" % (path, COMMAND))
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SimulationError("%s unreadable: %s" % (path, error))
    for key in ("timing", "power_down", "power"):
        if key not in figures:
            raise SimulationError("%s has no %s section" % (path, key))
    return figures


def liberty_key(corner):
    return liberty_path(corner).stem[len(PREFIX):]


def corner_figures(corner, path=None):
    """Routed timing at the Liberty corner of an analog corner."""
    figures = load(path)
    key = liberty_key(corner)
    if key not in figures["timing"]:
        raise SimulationError("%s has no routed timing for %s (%s)" % (path or ROUTED_JSON, corner, key))
    return figures["timing"][key]


def counter_paths_ns(corner, path=None):
    """Routed counter timing: CK0 and CK8 to the count flops' clocks (latest), count clock to the
    capture flop's setup point (latest of both counters), and SCKL to the capture clocks (earliest).
    The latest count against the earliest capture sets the side of the capture margin that binds."""
    timing = corner_figures(corner, path)
    counters = timing["counters"]
    return {
        "ck0_tree": counters["A"]["clock_ns"]["max"],
        "ck8_tree": counters["B"]["clock_ns"]["max"],
        "count_to_setup": max(c["data_ns"]["max"] + c["setup_ns"] for c in counters.values()),
        "sckl_tree": min(c["capture_clock_ns"]["min"] for c in counters.values()),
    }


def counter_delays_ps(corner, path=None):
    """Delays of CK0 and CK8 into the RTL, so that against a capture at the SCKL pin each count
    changes as late as the routed count reaches its capture flop."""
    paths = counter_paths_ns(corner, path)
    delays = {"sckl": paths["sckl_tree"]}
    for clock in ("ck0", "ck8"):
        delays[clock] = paths[clock + "_tree"] + paths["count_to_setup"] - paths["sckl_tree"]
        if delays[clock] < 0:
            raise SimulationError("%s's count reaches its capture flop before the stop pulse does (%.4f ns)"
                                  % (clock.upper(), delays[clock]))
    return {name: int(round(value * 1000)) for name, value in delays.items()}


def output_delay_ps(corner, path=None):
    """The longest routed delay from REF or SCKL to a logic output."""
    timing = corner_figures(corner, path)
    return int(round(1000 * max(list(timing["outputs_ns"].values()) + [timing["sckl_to_arm_ns"]])))


def leakage(corner, path=None):
    """Power-down leakage of the routed cells at the Liberty corner of an analog corner."""
    figures = load(path)
    key = liberty_key(corner)
    if key not in figures["power_down"]["leakage"]:
        raise SimulationError("%s has no power-down leakage for %s (%s)" % (path or ROUTED_JSON, corner, key))
    return figures["power_down"]["leakage"][key]


def logic_power_uw(corner, path=None):
    figures = load(path)["power"]
    if figures["liberty"] != liberty_key(corner):
        raise SimulationError("%s holds logic power at %s only, not at %s" % (path or ROUTED_JSON, figures["liberty"], corner))
    return figures["logic_uw"]


if __name__ == "__main__":
    sys.exit(main())
