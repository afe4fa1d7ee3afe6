"""ngspice runs for the command benches"""
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings that signoff passes to a command bench."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST"]
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("not run under signoff: SIGNOFF_%s unset" % ", SIGNOFF_".join(missing))
    env = {n.lower(): os.environ["SIGNOFF_" + n] for n in names}
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    env["seed"] = int(os.environ.get("SIGNOFF_SEED") or 0)
    env["dir"] = Path(env["dir"])
    return env


def cells_text(env):
    """Read the netlist of listed cells, so signoff sees it used."""
    return Path(env["netlist"]).read_text()


def deck(env, title, body, parents=()):
    """Wrap a bench body with the corner header, the cells and their parents."""
    lines = [title, ".include " + env["header"], ".include " + env["netlist"]]
    lines += [".include " + str(ROOT / "cells" / (p + ".spice")) for p in parents]
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


def run(env, name, text, log=True, tolerate=()):
    """Run one deck in the bench's folder and return its printed figures. An error line that matches
    one of the tolerate patterns does not void the run; the caller then finds its figure missing."""
    folder = env["dir"]
    # Keep trtol at 7 in decks with XSPICE devices too, where ngspice would drop it to 1. At 1
    # the replica runs 0.15% slower than in the pure-analog search deck at the same 50 ps cap
    # (4.0063 against 4.0004 ns at tt_1v80_25, 3.9983 ns at a 5 ps cap with either).
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset xtrtol=7\n")
    path = folder / (name + ".sp")
    path.write_text(text)
    wall = time.time()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder, capture_output=True, text=True, env=environment,
    )
    output = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(output)
    if log:
        print("%s: ngspice %s done in %.1f s" % (env["corner"], name, time.time() - wall), flush=True)
    errors = [l for l in output.splitlines()
              if (re.match(r"\s*(error|fatal)\b", l, re.I) or re.search(r"timestep too small|singular matrix", l, re.I))
              and not any(re.search(pattern, l) for pattern in tolerate)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or output.splitlines())[-8:])
        raise SimulationError("ngspice %s failed (exit %d):\n%s" % (name, result.returncode, tail))
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    figures["_wall_s"] = time.time() - wall
    return figures


def cpu_seconds():
    """CPU time of this bench and every simulation that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def read_wrdata(path, columns):
    """Read a wrdata file with the given vector names; time comes first."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError("waveform file %s missing or empty" % path)
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(columns):
        raise SimulationError("waveform file %s has %s columns, expected %d"
                              % (path, data.shape, 2 * len(columns)))
    waves = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time_s, signal, level, rising=True):
    """Times where signal crosses level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def report(name, value, fmt="%.6g"):
    """Print one figure as signoff reads it."""
    print(("%s = " + fmt) % (name, value), flush=True)


def main(function):
    """Run a bench body; any failure exits non-zero so that signoff fails the run."""
    try:
        function(corner())
        report("bench_cpu_s", cpu_seconds(), "%.1f")
    except SimulationError as error:
        print("bench failed: %s" % error, file=sys.stderr, flush=True)
        sys.exit(1)
