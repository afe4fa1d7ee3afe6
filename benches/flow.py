"""Stock OpenROAD flow of the conversion logic and its routed timing"""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import routed
from spicerun import ROOT, SimulationError, main, report

DESIGN = "ramtof_ctrl"
PLATFORM = "sky130hd"
FLOW_DIR = ROOT / "flow"
SDC = FLOW_DIR / "ramtof_ctrl.sdc"
# Slow with maximum RC and fast with minimum RC, one corner loaded at a time
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_100C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}
STAGES = ["synth", "floorplan", "place", "cts", "route"]
STA_FIGURES = ["setup_slack", "hold_slack", "capture_a_setup", "capture_a_hold",
               "capture_b_setup", "capture_b_hold", "arm_setup", "arm_hold"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FLOP = re.compile(r"sky130_fd_sc_hd__(?:s?df|edf)\w*$")
# A slack this large means that no path was timed
UNTIMED = 1e6


class ReportError(SimulationError):
    pass


def kit_paths():
    """ORFS, the kit's Liberty and extraction rules, and the tools, or an error naming what is missing."""
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise SimulationError("missing tool: %s" % tool)
    paths = {}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        value = os.environ.get(name)
        if not value or not Path(value).is_dir():
            raise SimulationError("%s is not set to a folder" % name)
        paths[name] = Path(value)
    paths["liberty"] = paths["PDK_ROOT"] / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    paths["rules"] = paths["PDK_ROOT"] / "sky130A/libs.tech/openlane"
    for corner, (liberty, rules) in CORNERS.items():
        for path in (paths["liberty"] / liberty, paths["rules"] / rules):
            if not path.is_file():
                raise SimulationError("%s corner: %s missing" % (corner, path))
    return paths


def run_tool(command, folder, log, env=None):
    """Run one tool in the run folder, keep its output, and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise SimulationError("%s failed (exit %d), see %s:\n%s" % (command[0], result.returncode, log, tail))
    return output


# Report parsing

def read_report(path):
    """Text of a report that the flow must have written."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ReportError("report %s missing or empty" % path)
    return path.read_text()


def parse_route_violations(text):
    """Violations left by detailed routing: the last DRT-0199 count of a completed route."""
    if "Complete detail routing" not in text:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("no violation count in the detailed routing log")
    return int(counts[-1])


def parse_antenna(text):
    """Nets and pins that break the antenna rule in one check_antennas report."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError("expected one antenna net count and one pin count, found %d and %d"
                          % (len(nets), len(pins)))
    return int(nets[0]), int(pins[0])


def section(text, name):
    """Lines between 'report NAME' and the next 'report' marker of the timing script."""
    match = re.search(r"^report %s\n(.*?)^report " % re.escape(name), text, re.S | re.M)
    if match is None:
        raise ReportError("timing report has no %s section" % name)
    return match.group(1)


def parse_limits(text):
    """Slew, capacitance, fanout and pulse-width violators in a report_check_types -violators section."""
    count = 0
    for line in section(text, "limits").splitlines():
        line = line.strip()
        if not line or set(line) <= set("-"):
            continue
        if line.endswith("(VIOLATED)"):
            count += 1
        elif re.match(r"^(max slew|max capacitance|max fanout|min pulse width)\b", line, re.I):
            continue
        elif re.match(r"^(Pin|Net|Reference|Limit|Check)\b", line):
            continue
        else:
            raise ReportError("unread line in the limits section: %r" % line)
    return count


def parse_sta(text):
    """Figures of one corner's timing report; every figure must be a number."""
    if not re.search(r"^report end$", text, re.M):
        raise ReportError("timing report ends early")
    figures = {}
    for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.M):
        if name in figures:
            raise ReportError("figure %s printed twice" % name)
        if not re.fullmatch(NUMBER, value):
            raise ReportError("figure %s is %r, not a number" % (name, value))
        figures[name] = float(value)
    missing = [name for name in STA_FIGURES + ["area"] if name not in figures]
    if missing:
        raise ReportError("timing report lacks %s" % ", ".join(missing))
    for name in STA_FIGURES:
        if abs(figures[name]) > UNTIMED:
            raise ReportError("%s covers no timed path" % name)

    # The capture and ARM paths must count in the worst slack
    for kind, worst in (("setup", "setup_slack"), ("hold", "hold_slack")):
        constrained = min(figures["%s_%s" % (path, kind)] for path in ("capture_a", "capture_b", "arm"))
        if figures[worst] > constrained + 1e-4:
            raise ReportError("worst %s slack %.4f is above the constrained paths' %.4f"
                              % (kind, figures[worst], constrained))
    figures["limit_violations"] = parse_limits(text)
    return figures


def count_cells(netlist_text):
    """Cells and flip-flops of a routed netlist, fill and tap cells already removed by the flow."""
    if not re.search(r"^module %s\b" % DESIGN, netlist_text, re.M) or "endmodule" not in netlist_text:
        raise ReportError("routed netlist has no %s module" % DESIGN)
    masters = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", netlist_text, re.M)
    if not masters:
        raise ReportError("routed netlist holds no kit cell")
    return len(masters), sum(1 for master in masters if FLOP.match(master))


# Flow steps

def run_flow(env, paths):
    """Synthesis to detailed routing on the stock flow, its work kept in the run folder."""
    folder = env["dir"]
    work = folder / "orfs"
    log_dir = work / "logs" / PLATFORM / DESIGN / "base"
    command = ["make", "-C", str(paths["FLOW_HOME"]), "DESIGN_CONFIG=%s" % (FLOW_DIR / "config.mk"),
               "WORK_HOME=%s" % work] + STAGES + [str(log_dir / "6_report.log")]
    environment = dict(os.environ, RAMTOF_ROOT=str(ROOT), OMP_NUM_THREADS="1")
    run_tool(command, folder, "flow.log", environment)
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.v"):
        if not (results / name).is_file():
            raise SimulationError("the flow left no %s" % name)
    print("flow: routed in %s" % results, flush=True)
    return results, log_dir


def extract(env, paths, results):
    """One SPEF per corner from the routed layout, and its antenna check."""
    folder = env["dir"]
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_RUN_DIR=str(folder),
                       FLOW_RULES_MAX=str(paths["rules"] / CORNERS["slow"][1]),
                       FLOW_RULES_MIN=str(paths["rules"] / CORNERS["fast"][1]))
    output = run_tool(["openroad", "-threads", "1", "-no_splash", "-no_init", "-exit",
                       str(FLOW_DIR / "extract.tcl")], folder, "extract.log", environment)
    spef = {corner: folder / ("%s_%s.spef" % (DESIGN, corner)) for corner in CORNERS}
    for corner, path in spef.items():
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError("no parasitics for the %s corner" % corner)
    print("flow: parasitics extracted for %s" % ", ".join(spef), flush=True)
    return spef, parse_antenna(output)


def time_corner(env, paths, results, corner, spef, sdc):
    """Routed timing at one corner, alone in its own session."""
    folder = env["dir"]
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=str(sdc),
                       FLOW_LIBERTY=str(paths["liberty"] / CORNERS[corner][0]), FLOW_SPEF=str(spef),
                       FLOW_CORNER=corner)
    output = run_tool(["openroad", "-threads", "1", "-no_splash", "-no_init", "-exit",
                       str(FLOW_DIR / "sta.tcl")], folder, "sta_%s.log" % corner, environment)
    figures = parse_sta(output)
    print("flow: %s corner setup %.3f ns, hold %.3f ns" % (corner, figures["setup_slack"], figures["hold_slack"]),
          flush=True)
    return figures


def bench(env):
    paths = kit_paths()
    folder = env["dir"]
    results, log_dir = run_flow(env, paths)
    route_drc = parse_route_violations(read_report(log_dir / "5_2_route.log"))
    spef, (antenna_nets, antenna_pins) = extract(env, paths, results)

    # Keep the SDC that the timing reads beside the routed netlist
    sdc = folder / SDC.name
    shutil.copyfile(SDC, sdc)
    timing = {corner: time_corner(env, paths, results, corner, spef[corner], sdc) for corner in CORNERS}
    cells, flops = count_cells(read_report(results / "6_final.v"))

    # Slack rows, worst of the two corners
    report("setup_slack_ns", min(t["setup_slack"] for t in timing.values()), "%.4f")
    report("hold_slack_ns", min(t["hold_slack"] for t in timing.values()), "%.4f")
    for corner, figures in timing.items():
        for name in STA_FIGURES:
            report("%s_%s_ns" % (name, corner), figures[name], "%.4f")

    # Counted: violations left by detailed routing, antenna nets and pins of the routed layout, and
    # max slew, max capacitance, max fanout and min pulse width violators at both corners
    limits = sum(t["limit_violations"] for t in timing.values())
    report("route_drc", route_drc, "%d")
    report("antenna_violations", antenna_nets + antenna_pins, "%d")
    report("limit_violations", limits, "%d")
    report("violations", route_drc + antenna_nets + antenna_pins + limits, "%d")
    report("cells", cells, "%d")
    report("flops", flops, "%d")
    report("area_um2", timing["slow"]["area"], "%.1f")

    # List what the routed-delay runs read
    outputs = {
        "netlist": str(results / "6_final.v"),
        "odb": str(results / "6_final.odb"),
        "spef": {corner: str(path) for corner, path in spef.items()},
        "liberty": {corner: str(paths["liberty"] / CORNERS[corner][0]) for corner in CORNERS},
        "sdc": str(sdc),
        "def": str(results / "6_final.def"),
    }
    (folder / "flow_outputs.json").write_text(json.dumps(outputs, indent=2) + "\n")

    # Compare the committed routed figures with this run's, which the analog runs must match
    work = folder / "routed"
    work.mkdir(exist_ok=True)
    changed = routed.differences(routed.load(), routed.generate(folder, work))
    if changed:
        print("flow/routed.json differs from this run in %s; regenerate it with %s"
              % (", ".join(changed), routed.COMMAND), flush=True)
    report("routed_changes", len(changed), "%d")


if __name__ == "__main__":
    main(bench)
