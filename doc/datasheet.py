"""ramtof datasheet and its plots"""
import argparse
import csv
import datetime
import fnmatch
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import macro as macro_bench  # noqa: E402
import results  # noqa: E402
import wake as wake_bench  # noqa: E402
from spicerun import SimulationError, crossings, read_wrdata  # noqa: E402

USAGE = """usage: python3 doc/datasheet.py RUN [CORE_RUN] [--also FOLDER]... [--name TEXT] [--partial] [--out DIR]

RUN is build/signoff/ramtof from `signoff run signoff/ramtof.toml`, or a folder written by
`signoff sim signoff/ramtof.toml BENCH --out FOLDER`; --also adds further such folders, one bench
each. CORE_RUN is build/signoff/ramtof_ilo from `signoff run signoff/ramtof_ilo.toml`. The run is
named by --name, or else by the checkout's git commit (marked when the tree has uncommitted
changes) and the date of RUN's report.json, or of its newest bench log when it has none, so pass
--name when the run was made on another checkout. Every bench of signoff/ramtof.toml must have
run, unless --partial is given. The datasheet and its plots go to DIR (default doc/)."""

CORNERS = results.CORNERS
MODEL_BENCH = "model"
DEAD_TIME_NS = 16.0
STOP_RATE_HZ = 1e6
WAKE_COLUMNS = ["pd", "vctrl", "ready", "valid"]
COLORS = {"tt_1v80_25": "tab:blue", "ss_1v62_m40": "tab:orange", "ff_1v98_105": "tab:red"}
PLOTS = {
    "transfer": "datasheet_transfer.png",
    "wake": "datasheet_wake.png",
    "power": "datasheet_power.png",
    "density": "datasheet_model_density.png",
    "crossings": "datasheet_model_crossings.png",
}
MACRO_ROW = re.compile(r"^\s*(\d+)\s+(-?[\d.]+)\s+(\d+)\s+(\d+)\s+([-+]?[\d.]+)\s*$")
MACRO_LOST = re.compile(r"^\s*(\d+)\s+(-?[\d.]+)\s+lost \(")
MACRO_HEADER = "stop  true_lsb  code  fine  residual"
CODE_LINE = re.compile(r"^code\s+(\d+) at (-?[\d.]+) ns from STOP at (-?[\d.]+) ns$", re.M)
PENDING_LINE = re.compile(r"^(\S+)\s+(\S.*)$")

PINS = [
    ("VDD, VSS", "supply", "1.62 to 1.98 V"),
    ("REF", "input", "250 MHz reference, CMOS levels"),
    ("STOP", "input", "Stop, rising edge, asynchronous, at least 1 ns high and 1 ns low"),
    ("PD", "input", "Power-down, high is down, asynchronous, high while the supply ramps"),
    ("CODE[12:0]", "output", "Timestamp, REF domain"),
    ("VALID", "output", "High for one REF cycle when CODE is new"),
    ("READY", "output", "High while codes are valid"),
]

# Figures beyond the specification's rows: bench, figure, parameter, unit
FURTHER = [
    ("macro", "capture_margin_ns", "Smallest capture margin of the selected counter", "ns"),
    ("wake", "replica_period_error_pct", "Replica period error after READY on a wake", "%"),
    ("wake", "droop_mv", "VCTRL droop over the 1 ms hold (negative is a rise)", "mV"),
    ("wake", "gap_first_code_ns", "First code after REF returns from a 100 ns gap", "ns"),
    ("startup", "fast_fell_us", "FAST falls after a cold start", "us"),
    ("startup", "replica_period_error_pct", "Replica period error after READY on a cold start", "%"),
    ("loop", "phase_margin_slow_deg", "Loop phase margin, slow gear", "deg"),
    ("loop", "phase_margin_fast_deg", "Loop phase margin, boosted gear (FAST)", "deg"),
    ("loop", "crossover_slow_mhz", "Loop crossover, slow gear", "MHz"),
    ("loop", "kvco_mhz_per_v", "Replica ring gain (Kvco)", "MHz/V"),
    ("loop", "icp_up_ua", "Charge-pump current, up", "uA"),
    ("loop", "pump_mismatch_pct", "Charge-pump up and down mismatch", "%"),
    ("loop", "vctrl_lock_v", "VCTRL at lock", "V"),
    ("lockrange", "range_slow_pct", "ILO lock range with REF slow", "%"),
    ("lockrange", "range_fast_pct", "ILO lock range with REF fast", "%"),
    ("power", "analog_locked_mw", "Analog power, locked, no stops", "mW"),
    ("power", "stop_mw", "Power of the stops at 1 MS/s", "mW"),
    ("power", "logic_mw", "Logic power at 1 MS/s (OpenSTA, routed netlist)", "mW"),
    ("pd", "analog_ua", "Power-down current, analog transistors", "uA"),
    ("pd", "logic_ua", "Power-down current, logic leakage (routed cells)", "uA"),
    ("flow", "cells", "Logic cells after routing, taps and fill left out", ""),
    ("flow", "flops", "Logic flip-flops", ""),
    ("flow", "area_um2", "Logic cell area", "um2"),
    ("flow", "capture_a_setup_slow_ns", "Counter capture slack over its 0.4 ns margin, slow corner, early side", "ns"),
    ("flow", "capture_a_hold_slow_ns", "Counter capture slack over its 0.4 ns margin, slow corner, late side", "ns"),
]


class Run:
    """Bench figures and run folders of one or more signoff output folders."""

    def __init__(self, folders, core_folder=None):
        self.runs = {}
        self.folders = {}
        for folder in folders:
            folder = Path(folder)
            if not folder.is_dir():
                raise SystemExit("run folder %s missing" % folder)
            found = results.bench_runs(folder)
            clash = {bench for bench, _ in found} & {bench for bench, _ in self.runs}
            if clash:
                raise SystemExit("bench %s found in two run folders" % ", ".join(sorted(clash)))
            self.runs.update(found)
            for bench, _ in found:
                self.folders[bench] = folder
        self.core_runs = {}
        if core_folder:
            if not Path(core_folder).is_dir():
                raise SystemExit("core run folder %s missing" % core_folder)
            self.core_runs = results.bench_runs(core_folder)

    def benches(self):
        return {bench for bench, _ in self.runs}

    def corner_runs(self, bench):
        """Run folders of a bench in corner order, each with its figures and failure reason."""
        folders = {}
        if bench in self.folders:
            # Glob as results.bench_runs does, so the folders pair with its samples in order
            for log in sorted((self.folders[bench] / "spec" / bench).glob("*/command.log")):
                corner = next(c for c in CORNERS if log.parent.name.startswith(c))
                folders.setdefault(corner, []).append(log.parent)
        return [(corner, [(folder, figures, reason) for folder, (figures, reason)
                          in zip(folders[corner], self.runs[(bench, corner)])])
                for corner in CORNERS if corner in folders]


# Reading of the run's files

def read_macro_sweep(text, stops=macro_bench.STOPS):
    """Stops of the macro sweep: (index, interval in LSB, code, fine, residual), and lost stops."""
    lines = text.splitlines()
    if MACRO_HEADER not in [line.strip() for line in lines]:
        raise ValueError("no sweep table in the macro log")
    start = [line.strip() for line in lines].index(MACRO_HEADER) + 1
    rows, lost = [], []
    for line in lines[start:]:
        match = MACRO_ROW.match(line)
        missed = MACRO_LOST.match(line)
        if match:
            index, interval, code, fine, residual = match.groups()
            rows.append((int(index), float(interval), int(code), int(fine), float(residual)))
        elif missed:
            lost.append((int(missed.group(1)), float(missed.group(2))))
        else:
            break
    if not rows:
        raise ValueError("empty sweep table in the macro log")
    indices = [r[0] for r in rows] + [m[0] for m in lost]
    if sorted(indices) != list(range(stops)):
        raise ValueError("sweep table has %d of %d stops, or stops out of order" % (len(indices), stops))
    return rows, lost


def read_table(path, header, rows=None):
    """A CSV of numbers with exactly this header; every value must be finite."""
    path = Path(path)
    if not path.exists():
        raise ValueError("%s missing" % path)
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        first = next(reader, None)
        if first != header:
            raise ValueError("%s: header %s, expected %s" % (path, first, ",".join(header)))
        data = []
        for number, record in enumerate(reader, 2):
            if len(record) != len(header):
                raise ValueError("%s line %d: %d fields" % (path, number, len(record)))
            try:
                values = [float(x) for x in record]
            except ValueError:
                raise ValueError("%s line %d: not a number" % (path, number))
            if not all(np.isfinite(values)):
                raise ValueError("%s line %d: not finite" % (path, number))
            data.append(values)
    data = np.array(data).reshape(-1, len(header))
    if rows is not None and len(data) != rows:
        raise ValueError("%s: %d rows, expected %d" % (path, len(data), rows))
    return data


def read_density(path, codes=8192):
    """Code density of the model: code, hits, DNL and INL, one row for every code in order."""
    data = read_table(path, ["code", "hits", "dnl_lsb", "inl_lsb"], codes)
    if not np.array_equal(data[:, 0], np.arange(codes)):
        raise ValueError("%s: codes not 0 to %d in order" % (path, codes - 1))
    return {"code": data[:, 0].astype(int), "hits": data[:, 1], "dnl": data[:, 2], "inl": data[:, 3]}


def fine_dnl(density):
    """DNL of each fine code over the range: lowest, mean and highest."""
    folded = density["dnl"].reshape(-1, 16)
    return folded.min(axis=0), folded.mean(axis=0), folded.max(axis=0)


def read_crossings(path):
    """Fine-phase crossings of the model and of the macro, in ps."""
    data = read_table(path, ["phase", "model_ps", "macro_ps"], 16)
    if not np.array_equal(data[:, 0], np.arange(16)):
        raise ValueError("%s: phases not 0 to 15 in order" % path)
    return {"phase": data[:, 0].astype(int), "model": data[:, 1], "macro": data[:, 2]}


def read_pending(path):
    """Open items: key and reason."""
    items = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = PENDING_LINE.match(line)
        if not match:
            raise ValueError("pending list line %d has no reason: %r" % (number, line))
        items.append(match.groups())
    return items


def power_line(analog_mw, stop_mw, logic_mw, rate_hz):
    """Active power at a stop rate, from one stop's energy measured at 1 MS/s."""
    return analog_mw + stop_mw * np.asarray(rate_hz) / STOP_RATE_HZ + logic_mw


def conversion_latency(text):
    """Time from each STOP edge to its code in a wake log, in ns."""
    return [float(at) - float(stop) for _, at, stop in CODE_LINE.findall(text)]


# Run name and sources

def run_name(folder, given):
    """Commit and date of the run, or the name given."""
    report = Path(folder) / "report.json"
    verdict = None
    if report.exists():
        try:
            verdict = json.loads(report.read_text())["verdict"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise SystemExit("%s unreadable or without a verdict" % report)
        stamp = report.stat().st_mtime
    else:
        logs = list(Path(folder).glob("spec/*/*/command.log"))
        stamp = max(log.stat().st_mtime for log in logs)
    if given:
        return given, verdict
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise SystemExit("git cannot name the commit; pass --name")
    commit = head.stdout.strip()
    if status.stdout.strip():
        commit += " with uncommitted changes"
    date = datetime.date.fromtimestamp(stamp).isoformat()
    kind = "the signoff run" if report.exists() else "single-bench runs (signoff sim)"
    return "%s of commit %s, %s" % (kind, commit, date), verdict


def macro_source(project):
    """Extracted once the models configuration gives the drawn core its layout."""
    cells = [c for c in project.get("cell", []) if c.get("name") == "ramtof_ilo"]
    return "extracted" if any(c.get("layout") for c in cells) else "schematic"


def source_of(bench, core, project):
    if core:
        return "extracted"
    return {"model": "model", "logic": "RTL simulation", "flow": "routed netlist"}.get(bench, macro_source(project))


# Tables

def escape(text):
    return str(text).replace("|", "\\|")


class Notes:
    """Numbered reasons under a table."""

    def __init__(self):
        self.items = []

    def add(self, text):
        text = text.rstrip(":")
        if text not in self.items:
            self.items.append(text)
        return "note %d" % (self.items.index(text) + 1)

    def lines(self):
        return ["%d. %s" % (k + 1, text) for k, text in enumerate(self.items)]


def judge(spec, value):
    if "max" in spec and value > spec["max"]:
        return False
    if "min" in spec and value < spec["min"]:
        return False
    return True


def row_state(runs, spec, corner, configured):
    """A row at one corner: state (met, missed, reported, no figure, not run, not built), worst value, reason."""
    bench, name = spec["figure"].split(".")
    if bench not in configured:
        return "not built", None, None
    samples = runs.get((bench, corner))
    if not samples:
        return "not run", None, None
    values = [f[name] for f, _ in samples if name in f]
    reasons = [reason or "the bench printed no %s" % name for f, reason in samples if name not in f]
    if not values:
        return "no figure", None, reasons[0]
    worst = min(values) if "min" in spec else max(values)
    reason = "%d of %d runs gave none: %s" % (len(reasons), len(samples), reasons[0]) if reasons else None
    if "min" not in spec and "max" not in spec:
        return "reported", worst, reason
    if reasons:
        return "no figure", worst, reason
    return ("met" if judge(spec, worst) else "missed"), worst, None


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec:
        text = "at least %g %s" % (spec["min"], unit)
    elif "max" in spec:
        text = "at most %g %s" % (spec["max"], unit)
    else:
        text = "reported"
    return text.strip() + (" (stretch)" if spec.get("stretch") else "")


def cell_text(state, worst, reason, bench, corner, notes):
    if state == "not built":
        return "not built yet"
    if state == "not run":
        return "not run"
    if worst is None:
        return "no figure (%s)" % notes.add("%s at %s: %s" % (bench, corner, reason))
    text = "%.4g" % worst
    if state == "missed":
        text = "**%s**" % text
    if reason:
        text += " (%s)" % notes.add("%s at %s: %s" % (bench, corner, reason))
    return text


def characteristics_table(run, specs, configured, project, notes):
    lines = ["| Parameter | Row | Limit | %s | Source |" % " | ".join(CORNERS), "|---|---|---|---|---|---|---|"]
    for spec, core in specs:
        bench = spec["figure"].split(".")[0]
        runs = run.core_runs if core else run.runs
        cells = []
        for corner in CORNERS:
            if corner not in spec.get("corners", CORNERS):
                cells.append("")
                continue
            if core and not run.core_runs:
                cells.append("not read")
                continue
            cells.append(cell_text(*row_state(runs, spec, corner, configured[core]), bench, corner, notes))
        lines.append("| %s | %s | %s | %s | %s |" % (
            spec.get("about", spec["name"]), spec["name"], limit_text(spec), " | ".join(cells),
            source_of(bench, core, project)))
    return "\n".join(lines)


def further_table(run, project, notes):
    lines = ["| Parameter | Unit | %s | Source |" % " | ".join(CORNERS), "|---|---|---|---|---|---|"]
    for bench, name, text, unit in FURTHER:
        if bench not in run.benches():
            continue
        cells = []
        for corner in CORNERS:
            samples = run.runs.get((bench, corner))
            if not samples:
                cells.append("")
                continue
            values = [f[name] for f, _ in samples if name in f]
            if values:
                cells.append("%.4g" % max(values, key=abs))
            else:
                reason = next((r for f, r in samples if r), None) or "the bench printed no %s" % name
                cells.append("no figure (%s)" % notes.add("%s at %s: %s" % (bench, corner, reason)))
        lines.append("| %s | %s | %s | %s |" % (text, unit, " | ".join(cells), source_of(bench, False, project)))
    return "\n".join(lines)


def open_rows_table(run, specs, configured, pending):
    """Rows not met at some corner, or not built, with the pending list's record; also the rows left out."""
    lines = ["| Row | This run | Recorded best figures and reason |", "|---|---|---|"]
    left_out = []
    for spec, core in specs:
        runs = run.core_runs if core else run.runs
        if core and not run.core_runs:
            continue
        states = {}
        for corner in spec.get("corners", CORNERS):
            state, worst, _ = row_state(runs, spec, corner, configured[core])
            if state not in ("met", "reported"):
                states.setdefault(state, []).append(corner)
        if not states:
            continue
        design = "ramtof_ilo" if core else "ramtof"
        key = "%s:spec:%s" % (design, spec["name"])
        records = [reason for pattern, reason in pending if fnmatch.fnmatchcase(key, pattern)]

        # Leave out a row that this run did not reach and that has no record
        if set(states) == {"not run"} and not records:
            left_out.append(spec["name"])
            continue
        if not records and spec.get("stretch"):
            records = ["stretch row, printed and gating nothing"]
        summary = "; ".join("not built yet" if state == "not built" else "%s at %s" % (state, ", ".join(corners))
                            for state, corners in states.items())
        record = " ".join(records) or "not on the pending list"
        lines.append("| %s | %s | %s |" % (spec["name"], summary, escape(record)))
    return "\n".join(lines), left_out


# Plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print("wrote %s (%d kB)" % (path, path.stat().st_size // 1024), flush=True)


def plot_transfer(run, path, name, limit_lsb):
    """Conversion error against interval for each corner; returns the corners plotted and skipped."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), gridspec_kw={"width_ratios": [2, 1]})
    plotted, skipped = [], []
    for corner, samples in run.corner_runs("macro"):
        folder, figures, reason = samples[0]
        text = (folder / "command.log").read_text()
        if "error_lsb" not in figures:
            skipped.append((corner, reason or "no figure"))
            continue
        try:
            rows, lost = read_macro_sweep(text)
        except ValueError as error:
            raise SystemExit("%s: %s" % (folder / "command.log", error))
        interval = np.array([r[1] for r in rows])
        error = np.array([r[4] for r in rows])
        error -= error.mean()
        label = "%s, offset %.2f LSB" % (corner, figures["offset_lsb"])
        left.plot(interval, error, ".", color=COLORS[corner], label=label)
        right.plot(np.mod(interval, 16), error, ".", color=COLORS[corner])
        if lost:
            left.plot([m[1] for m in lost], [0] * len(lost), "x", color=COLORS[corner])
        plotted.append(corner)
    if not plotted:
        plt.close(figure)
        return plotted, skipped
    for axis in (left, right):
        axis.axhline(limit_lsb, color="grey", lw=0.8, ls="--")
        axis.axhline(-limit_lsb, color="grey", lw=0.8, ls="--")
        axis.set_ylim(-1.3 * limit_lsb, 1.3 * limit_lsb)
        axis.grid(alpha=0.3)
    left.set_xlabel("interval from the epoch (LSB)")
    left.set_ylabel("code - interval - offset (LSB)")
    right.set_xlabel("interval modulo 16 (LSB)")
    left.legend(fontsize=7, loc="lower right")
    figure.suptitle("Conversion error, macro bench, schematic\n%s" % name, fontsize=8)
    save(figure, path)
    return plotted, skipped


def plot_wake(run, path, name):
    """VCTRL and the logic levels through a wake."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True, gridspec_kw={"height_ratios": [1, 1.3]})
    plotted, skipped = [], []
    ticks, labels = [], []
    for corner, samples in run.corner_runs("wake"):
        folder, figures, reason = samples[0]
        wave = folder / "wake_wave.txt"
        if not wave.exists() and "ready_ns" not in figures:
            skipped.append((corner, reason or "the wake printed no figure and wrote no waveform"))
            continue
        try:
            waves = read_wrdata(wave, WAKE_COLUMNS)
        except (SimulationError, ValueError) as error:
            raise SystemExit(str(error))
        time_ns = waves["time"] * 1e9
        vdd = max(waves["pd"].max(), waves["ready"].max(), 1e-3)
        top.plot(time_ns, waves["vctrl"], color=COLORS[corner], lw=1, label=corner)
        base = 4.5 * len(plotted)
        for offset, (signal, text) in enumerate([("valid", "VALID"), ("ready", "READY"), ("pd", "PD")]):
            level = base + 1.4 * offset
            bottom.plot(time_ns, level + waves[signal] / vdd, color=COLORS[corner], lw=0.8)
            ticks.append(level + 0.5)
            labels.append("%s %s" % (corner.split("_")[0], text))
        ready = crossings(waves["time"], waves["ready"], vdd / 2)
        if len(ready):
            top.axvline(ready[0] * 1e9, color=COLORS[corner], lw=0.8, ls="--")
        plotted.append(corner)
    if not plotted:
        plt.close(figure)
        return plotted, skipped
    top.set_ylabel("VCTRL (V)")
    top.legend(fontsize=7, loc="lower right")
    top.grid(alpha=0.3)
    bottom.set_yticks(ticks)
    bottom.set_yticklabels(labels, fontsize=7)
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3, axis="x")
    figure.suptitle("Wake after a %g ms hold, wake bench, schematic\n%s" % (wake_bench.HOLD_MS, name), fontsize=8)
    save(figure, path)
    return plotted, skipped


def plot_power(run, path, name, limit_mw):
    """Active power against stop rate at the typical corner."""
    samples = run.runs.get(("power", "tt_1v80_25"))
    needed = ("analog_locked_mw", "stop_mw", "logic_mw")
    if not samples or not all(key in samples[0][0] for key in needed):
        reason = samples[0][1] if samples else "no power run at tt_1v80_25"
        return None, reason or "the power run printed no figures"
    figures = samples[0][0]
    rate = np.logspace(3, np.log10(1e9 / DEAD_TIME_NS), 200)
    power = power_line(*(figures[key] for key in needed), rate)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(rate, power, color="tab:blue", label="analog + stops + logic")
    axis.semilogx(rate, np.full_like(rate, figures["analog_locked_mw"] + figures["logic_mw"]), color="grey",
                  lw=0.8, ls=":", label="without stops")
    axis.plot([STOP_RATE_HZ], [power_line(*(figures[key] for key in needed), STOP_RATE_HZ)], "o", color="tab:blue")
    axis.axhline(limit_mw, color="tab:red", lw=0.8, ls="--", label="limit at 1 MS/s")
    axis.set_xlabel("stop rate (S/s)")
    axis.set_ylabel("active power (mW)")
    axis.set_ylim(0, 1.2 * max(limit_mw, power.max()))
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("Active power at tt_1v80_25, power bench, schematic, logic share measured at 1 MS/s\n%s" % name,
                    fontsize=8)
    save(figure, path)
    return figures, None


def plot_model(run, paths, name, limit_ps, codes=8192):
    """Fine DNL and full-range INL from the model's code density, and its crossings against the macro."""
    corner_runs = run.corner_runs(MODEL_BENCH)
    if not corner_runs:
        return [], [(None, "the run has no model bench")]
    density_figure, (dnl_axis, start_axis, inl_axis) = plt.subplots(1, 3, figsize=(9, 3.2))
    cross_figure, cross_axis = plt.subplots(figsize=(6, 3.0))
    plotted, skipped = [], []
    for corner, samples in corner_runs:
        folder, figures, reason = samples[0]
        if not (folder / "density.csv").exists() and "inl_lsb" not in figures:
            skipped.append((corner, reason or "the model printed no figure and wrote no density.csv"))
            continue
        try:
            density = read_density(folder / "density.csv", codes)
            crossing = read_crossings(folder / "crossings.csv")
        except ValueError as error:
            raise SystemExit(str(error))
        low, mean, high = fine_dnl(density)
        color = COLORS[corner]
        shift = (CORNERS.index(corner) - 1) * 0.2
        dnl_axis.errorbar(np.arange(16) + shift, mean, yerr=[mean - low, high - mean], fmt="o", ms=3,
                          color=color, lw=0.8, label=corner)
        start_axis.plot(density["code"][:48], density["inl"][:48], ".-", color=color, lw=0.6, ms=3)
        cycles = density["inl"].reshape(-1, 16)
        inl_axis.fill_between(np.arange(len(cycles)) * 16, cycles.min(axis=1), cycles.max(axis=1), color=color,
                              alpha=0.4, lw=0)
        cross_axis.bar(crossing["phase"] + shift, crossing["model"] - crossing["macro"], width=0.2, color=color,
                       label=corner)
        plotted.append(corner)
    if not plotted:
        plt.close(density_figure)
        plt.close(cross_figure)
        return plotted, skipped
    dnl_axis.set_xlabel("fine code")
    dnl_axis.set_ylabel("DNL (LSB), mean and range")
    dnl_axis.legend(fontsize=7)
    start_axis.set_xlabel("code")
    start_axis.set_ylabel("INL (LSB), first three cycles")
    inl_axis.set_xlabel("code")
    inl_axis.set_ylabel("INL (LSB), range in each cycle")
    for axis in (dnl_axis, start_axis, inl_axis):
        axis.grid(alpha=0.3)
    density_figure.suptitle("Code density of the error model\n%s" % name, fontsize=8)
    save(density_figure, paths["density"])
    cross_axis.axhline(limit_ps, color="grey", lw=0.8, ls="--")
    cross_axis.axhline(-limit_ps, color="grey", lw=0.8, ls="--")
    cross_axis.set_xlabel("phase")
    cross_axis.set_ylabel("model - macro crossing (ps)")
    cross_axis.legend(fontsize=7)
    cross_axis.grid(alpha=0.3)
    cross_figure.suptitle("Fine-phase crossings, error model against the macro bench\n%s" % name, fontsize=8)
    save(cross_figure, paths["crossings"])
    return plotted, skipped


# Text

def block_diagram():
    """The README's block diagram."""
    blocks = (ROOT / "README.md").read_text().split("```")[1::2]
    diagrams = [b.strip("\n") for b in blocks if re.search(r"\+-+ ramtof -+\+", b)]
    if len(diagrams) != 1:
        raise SystemExit("README.md has %d block diagrams, expected 1" % len(diagrams))
    return diagrams[0]


CONVERSION_DIAGRAM = r"""
REF    ___/^^\__/^^\__/^^\__/^^\__/^^\__/^^\_
STOP   _____/^^^^^^^^^^^\____________________
ARM    ^^^^^^\_______________/^^^^^^^^^^^^^^^
VALID  ______________________/^^^^^\_________
CODE   ====== previous ======X===== new =====
                ^     ^     ^
              sync1 sync2  load"""[1:]


def skipped_text(skipped):
    return "; ".join(reason.rstrip(":") if corner is None else "%s: %s" % (corner, reason.rstrip(":"))
                     for corner, reason in skipped)


def plot_paragraph(kind, path, out, plotted, skipped, caption):
    if plotted:
        text = "![%s](%s)\n\n%s" % (kind, os.path.relpath(path, out), caption)
        if skipped:
            text += " No plot at %s." % skipped_text(skipped)
        return text
    reason = skipped_text(skipped) if skipped else "the run has no such bench"
    return "The %s plot is not made, because %s." % (kind, reason)


def wake_sentences(run, name):
    sentences = []
    for corner in CORNERS:
        samples = run.runs.get(("wake", corner))
        if not samples:
            continue
        figures, reason = samples[0]
        if "first_code_ns" in figures and "ready_ns" in figures:
            sentences.append("At %s, READY rises %.0f ns after PD falls and the first code follows at %.0f ns."
                             % (corner, figures["ready_ns"], figures["first_code_ns"]))
        else:
            reason = (reason or "no reason logged").rstrip(":")
            sentences.append("At %s, the wake gave no figure (%s)." % (corner, reason))
    if not sentences:
        return "The run has no wake bench."
    return " ".join(sentences) + " These come from the wake bench of %s, on the schematic." % name


def latency_sentence(run, name):
    spans = []
    for corner, samples in run.corner_runs("wake"):
        latency = [value for folder, _, _ in samples
                   for value in conversion_latency((folder / "command.log").read_text())]
        if latency:
            spans.append("%.1f to %.1f ns at %s" % (min(latency), max(latency), corner))
    if not spans:
        return "The run records no conversion latency, because it has no wake run with codes."
    return ("In the wake bench of %s (logic event times, schematic), CODE is loaded this long after the STOP edge: "
            "%s. The pins follow by the output delay of a flop, a gate and the route." % (name, ", ".join(spans)))


def write_datasheet(run, out, name, verdict, configured, pending, model_codes=8192):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    limits = tomllib.loads((ROOT / "signoff" / "ramtof.limits.toml").read_text())
    project = tomllib.loads((ROOT / "signoff" / "ramtof.toml").read_text())
    core = tomllib.loads((ROOT / "signoff" / "ramtof_ilo.toml").read_text())
    specs = [(s, False) for s in limits["spec"] + project.get("spec", [])] + [(s, True) for s in core["spec"]]
    paths = {key: out / file for key, file in PLOTS.items()}
    layout = ROOT / "doc" / "ramtof_ilo_layout.png"
    if not layout.exists():
        raise SystemExit("%s missing" % layout)

    # Draw the plots, removing any left from an earlier run
    for path in paths.values():
        path.unlink(missing_ok=True)
    limit = {s["name"]: s.get("max") for s, _ in specs}
    transfer = plot_transfer(run, paths["transfer"], name, limit["conversion_error"])
    wake = plot_wake(run, paths["wake"], name)
    power, power_reason = plot_power(run, paths["power"], name, limit["active_power"])
    model = plot_model(run, paths, name, limit["model_agreement"], model_codes)

    notes = Notes()
    built = {False: configured, True: {bench["name"] for bench in core.get("bench", [])}}
    table = characteristics_table(run, specs, built, project, notes)
    further = further_table(run, project, notes)
    open_table, left_out = open_rows_table(run, specs, built, pending)
    verdict_text = " It ended %s." % verdict if verdict else ""
    not_run = sorted(configured - run.benches())
    missing_text = ""
    if not_run:
        missing_text = " Benches of the configuration that this run does not contain: %s." % ", ".join(not_run)
    if MODEL_BENCH in run.benches():
        model_state = "The model rows come from the error model."
    elif MODEL_BENCH in configured:
        model_state = "The model run is missing, so the model rows have no figure and the model plots are not made."
    else:
        model_state = ("The model run is missing, because the error model is not built yet, so the model rows have "
                       "no figure and the model plots are not made.")

    if power:
        energy_pj = power["stop_mw"] * 1e-3 / STOP_RATE_HZ * 1e12
        power_text = (
            "Active power grows with the stop rate as P = %.3g mW + %.2g pJ x rate + %.3g mW, where the first "
            "term is the analog power in a locked window, the second is one stop's extra supply charge times "
            "VDD, and the last is the logic's share, measured by OpenSTA at 1 MS/s and held at that value over "
            "the whole plot (power bench at tt_1v80_25 of %s, schematic). The plot ends at one stop in every "
            "%.0f ns dead time.\n\n![active power against stop rate](%s)"
            % (power["analog_locked_mw"], energy_pj, power["logic_mw"], name, DEAD_TIME_NS,
               os.path.relpath(paths["power"], out)))
    else:
        power_text = "The power plot is not made, because %s." % power_reason

    sections = [
        "# ramtof datasheet",
        "This file is generated by `doc/datasheet.py` from %s. Edit the generator, not this file.%s"
        % (name, verdict_text),
        "ramtof is a 13-bit time-to-digital converter hard macro for a pulsed-LIDAR receiver in SKY130. It "
        "timestamps each rising edge on STOP against a 250 MHz reference (REF) with a 250 ps LSB over a "
        "2.048 us range. A 9-bit coarse count of ring cycles is combined with a 4-bit fine code taken from an "
        "eight-stage injection-locked ring oscillator (ILO), whose 16 phases lie 250 ps apart. REF injects the "
        "ring once per cycle at its first stage. A replica ring in a phase-locked loop sets the starve bias "
        "that both rings share, so the ILO free-runs close to 250 MHz across PVT and stays locked with a small "
        "correction. The macro uses 1.8 V devices only, runs from 1.62 to 1.98 V and from -40 to 105 C, and "
        "is not trimmed.",
        "```\n%s\n```" % block_diagram(),
        "## Pins",
        "\n".join(["| Pin | Direction | Description |", "|---|---|---|"]
                  + ["| %s | %s | %s |" % pin for pin in PINS]),
        "## Operation",
        "### Conversion",
        "Once READY is high, every STOP rising edge is converted. A stop t after the epoch, the REF rising "
        "edge on which READY rose, gives CODE = floor(t / 250 ps + offset) mod 8192. The offset is the delay "
        "from the STOP pin to the sampler decision, less the delay from REF to the ring's phase 0. It is not "
        "trimmed, and its value at each corner is the offset row below, from the schematic core with the drawn "
        "core's extracted wire estimates. Because your system fires its laser "
        "on REF edges whose count since the epoch it knows, a time of flight is the difference of two codes "
        "modulo 8192.",
        "A conversion ends with CODE loaded and VALID high for one REF cycle, on the REF edge after the "
        "capture has passed two synchroniser flops. Until then the stop receiver is disarmed, so the dead "
        "time after a stop is at most %.0f ns (four REF cycles). A stop in the dead time, before READY or "
        "in power-down is not converted and does not disturb a pending result. A long STOP gives one "
        "conversion, and a STOP pulse under 1 ns may be lost or converted, never corrupted into another "
        "stop's code. The stop receiver is armed two REF cycles after READY rises, so a stop in those first "
        "8 ns is ignored like a stop before READY." % DEAD_TIME_NS,
        "### Power-down and wake-up",
        "Hold PD high while the supply ramps. PD is asynchronous. When it rises, the loop filter is held, the "
        "phase detector is reset, and then the rings and the bias stop. READY and VALID fall at once, and a "
        "pending conversion is dropped. If REF stops while PD is low, the macro does the same within two REF "
        "periods, and READY stays low until REF returns and a new wake completes.",
        "A wake starts on the first REF edge after PD falls. The bias starts with both rings held for 12 REF "
        "cycles, then the replica ring and the loop are released together. When the replica's lock detector "
        "has held, the main ring is started on a REF rising edge by a flip-flop beside it, and READY rises "
        "once the main ring keeps step with REF for 16 cycles. On a cold start, with the filter discharged, "
        "the logic raises FAST, which boosts the loop until the replica keeps step, so READY comes later "
        "but never early.",
        "## Timing diagrams",
        "### Wake-up",
        plot_paragraph("wake waveform", paths["wake"], out, *wake,
                       "The filter starts at the voltage that the %g ms hold leaves, and PD falls at %g ns. "
                       % (wake_bench.HOLD_MS, wake_bench.PD_RELEASE_NS) +
                       "Each group of traces shows PD, READY and VALID of one corner, and a dashed line marks "
                       "where READY rises."),
        wake_sentences(run, name),
        "### One conversion",
        "```\n%s\n```" % CONVERSION_DIAGRAM,
        "The capture passes two flip-flops on REF. The third REF rising edge after the stop loads CODE, raises "
        "VALID for one REF cycle and re-arms the stop receiver (ARM, inside the macro). " + latency_sentence(run, name),
        "## Electrical characteristics",
        "Every figure below comes from %s. The Source column says whether a row is judged on the error model, "
        "the schematic or the extracted layout. Each cell is the worst value over the corner's runs, values in "
        "bold miss their limit, and a stretch row gates nothing. Active power and power-down current add the "
        "logic's share from the routed netlist (OpenSTA power at tt with the clock tree and parasitics, and each "
        "cell's leakage in its power-down state from the fast Liberty at ff). %s%s"
        % (name, model_state, missing_text),
        table,
        "The drawn core's rows are from a separate run of `signoff/ramtof_ilo.toml` on its extracted layout."
        if run.core_runs else "The drawn core's run was not given, so its row is not read.",
        "Further figures of the same run:",
        further,
        "\n".join(notes.lines()) if notes.items else "",
        "### Active power",
        power_text,
        "### Conversion error",
        plot_paragraph("conversion error", paths["transfer"], out, *transfer,
                       "Each point is one stop of the %d-stop sweep, which steps half an LSB against REF from "
                       "%g ns after READY, and its error after the corner's mean offset is removed. Crosses on "
                       % (macro_bench.STOPS, macro_bench.AFTER_READY_NS) +
                       "the zero line mark stops that gave no code. The dashed lines are the %g LSB limit of "
                       "the conversion error." % limit["conversion_error"]),
        "### Error model",
    ]
    if model[0]:
        sections += [
            plot_paragraph("model code density", paths["density"], out, *model,
                           "The left plot folds the DNL of all 8192 codes onto the 16 fine codes. The middle plot "
                           "gives the INL of the first three ring cycles, and the right plot its range within each "
                           "cycle of 16 codes over the full range."),
            plot_paragraph("model crossings", paths["crossings"], out, *model,
                           "The dashed lines are the %g ps limit of the model's agreement." % limit["model_agreement"]),
        ]
    else:
        sections.append("The code density and crossing plots of the error model are not made, because %s."
                        % skipped_text(model[1]))
    sections += [
        "## Layout",
        "The ILO core is drawn folded into two rows of four stages, with dummies at both ends and every "
        "stage-to-stage link of the same length. The replica is a second instance of the same cell. The "
        "macro's top level is not drawn yet. The schematic that the macro's rows simulate carries the wire "
        "estimates of the core's extraction on the phases, the pick-off, the pulse generator, the starve nodes "
        "and the bias lines, the pick-off's couplings among X, Y and TAIL included. The pick-off's X and Y run "
        "from stage 1 to the latch with TAIL between them. The core's own rows are judged on the extracted "
        "layout: tuning and the pick-off's swing on the core alone, and active power (active_power_drawn) and "
        "lock from the held filter voltage at ss_1v62_m40 (lock_drawn) with both rings on it.",
        "![ramtof_ilo layout](%s)" % os.path.relpath(layout, out),
        "## Rows not met or not built yet",
        "The first column judges the run named above. The last column is the record kept with the design, "
        "with the best figures reached so far and the run that gave them.",
        open_table,
        ("These rows are left out, because this run does not contain their bench at some corner and they have "
         "no record: %s." % ", ".join(left_out)) if left_out else "",
        "These parts of the design are not built yet, or not yet judged as the specification asks:",
        "\n".join(["| Item | Record |", "|---|---|"]
                  + ["| %s | %s |" % (key, escape(reason)) for key, reason in pending if ":" not in key]),
    ]
    text = "\n\n".join(s for s in sections if s) + "\n"
    (out / "datasheet.md").write_text(text)
    print("wrote %s" % (out / "datasheet.md"), flush=True)
    return text


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise SystemExit("%s\n%s" % (message, USAGE))


def main(argv):
    parser = Arguments(add_help=False)
    parser.add_argument("run")
    parser.add_argument("core", nargs="?")
    parser.add_argument("--also", action="append", default=[])
    parser.add_argument("--name")
    parser.add_argument("--partial", action="store_true")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)

    # Read the run and check it is whole
    run = Run([arguments.run] + arguments.also, arguments.core)
    project = tomllib.loads((ROOT / "signoff" / "ramtof.toml").read_text())
    configured = {bench["name"] for bench in project.get("bench", [])}
    absent = configured - run.benches()
    if absent and not arguments.partial:
        raise SystemExit("no run of bench %s in %s; pass --partial for a run without them"
                         % (", ".join(sorted(absent)), arguments.run))
    name, verdict = run_name(arguments.run, arguments.name)
    print("datasheet from %s" % name, flush=True)
    try:
        pending = read_pending(ROOT / "signoff" / "pending")
    except ValueError as error:
        raise SystemExit(str(error))
    write_datasheet(run, arguments.out, name, verdict, configured, pending)


if __name__ == "__main__":
    main(sys.argv[1:])
