"""Injection lock range of the ring with its bias held"""
import re

import numpy as np

import ringsearch
from spicerun import SimulationError, crossings, deck, main, read_wrdata, report, run

PERIOD = 4e-9
SEARCH_STOP = 68e-9
SEARCH_CYCLES = 2
GUESS = {"tt": (0.818, 0.830), "ss": (0.916, 0.928), "ff": (0.795, 0.807)}
STEP_PCT = 0.5
STEPS = 8
HOLD_CYCLES = 12
STEP_CYCLES = 5
MEASURED_CYCLES = 2
REF_START = 1e-9
EDGE = 100e-12
LIMIT_PS = 5.0
PHASE_LIMIT_PS = 1000.0
WANTED_PCT = 3.0
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfrtp_1"]


def ref_edges(direction, steps=STEPS):
    """Rising edges of REF: HOLD_CYCLES at 4 ns, then STEP_CYCLES at each 0.5% step of frequency."""
    edges, periods = [REF_START], [PERIOD] * HOLD_CYCLES
    for step in range(1, steps + 1):
        periods += [PERIOD / (1 + direction * step * STEP_PCT / 100)] * STEP_CYCLES
    for period in periods:
        edges.append(edges[-1] + period)
    return np.array(edges), np.array(periods)


def ref_source(env, direction):
    """REF as a PWL with 100 ps edges and half-period pulses, through 50 ohm."""
    vdd = env["vdd"]
    edges, periods = ref_edges(direction)
    points = ["0 0"]
    for edge, period in zip(edges, periods):
        points += ["%.5fn 0" % ((edge - EDGE / 2) * 1e9), "%.5fn %g" % ((edge + EDGE / 2) * 1e9, vdd),
                   "%.5fn %g" % ((edge + period / 2 - EDGE / 2) * 1e9, vdd),
                   "%.5fn 0" % ((edge + period / 2 + EDGE / 2) * 1e9)]
    return "vref refsrc 0 pwl %s\nrref refsrc ref 50" % " ".join(points), edges[-1]


def kit_cells(env, netlist):
    """Subcircuits of the kit cells that release RUN, unless the bench netlist has them."""
    missing = [c for c in KIT_CELLS if not re.search(r"^\.subckt\s+%s\b" % c, netlist, re.I | re.M)]
    if not missing:
        return ""
    library = (env.get("pdk_root") or "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = open(library).read()
    blocks = []
    for cell in missing:
        match = re.search(r"^\.subckt\s+%s\b.*?^\.ends.*?$" % cell, text, re.I | re.M | re.S)
        if not match:
            raise SimulationError("kit cell %s not found in %s" % (cell, library))
        blocks.append(match.group(0))
    path = env["dir"] / "kit_cells.spice"
    path.write_text("\n".join(blocks) + "\n")
    return ".include %s" % path


def body(env, ref_lines, replica_run):
    """Main ring injected from REF and released by a kit flop on REF, replica, bias and filter."""
    vdd = env["vdd"]
    phases = " ".join("m%d" % k for k in range(16))
    lines = [
        ".param vc=0.85 refamp=0",
        "vdd vdd 0 %g" % vdd,
        "ven en 0 %g" % vdd,
        "vtrack track 0 %g" % vdd,
        ref_lines,
        "cref ref 0 20f",

        # release RUN as the logic does, from a flop on REF through a kit buffer
        "varm armsrc 0 pwl 0 0 0.3n 0 0.4n %g" % vdd,
        "rarm armsrc arm 50",
        "xrefbuf ref 0 0 vdd vdd refb sky130_fd_sc_hd__buf_1",
        "crefb refb 0 2f",
        "xrunflop refb vdd arm 0 0 vdd vdd runq sky130_fd_sc_hd__dfrtp_1",
        "xrunbuf runq 0 0 vdd vdd run sky130_fd_sc_hd__buf_2",
        "crun run 0 10f",
        # the replica is released by the search alone
        "vrunr runrsrc 0 pwl 0 0 1.3n 0 1.4n %g" % replica_run,
        "rrunr runrsrc runr 50",

        "vcp cpout 0 {vc}",
        "xfilter cpout track 0 vctrl vdd 0 ramtof_filter",
        "xbias vctrl en pb nb vdd 0 ramtof_bias",
        "xmain ref run pb nb %s ck0m ck8m vdd 0 ramtof_ilo" % phases,
        "xreplica 0 runr pb nb %s ck0r ck8r vdd 0 ramtof_ilo" % " ".join("r%d" % k for k in range(16)),
        "cck0m ck0m 0 10f",
        "cck8m ck8m 0 10f",
        "cck0r ck0r 0 10f",
        "cck8r ck8r 0 10f",
    ]
    for k in range(16):
        other = (k + 8) % 16
        lines.append("xsm%d m%d m%d vdd 0 ramtof_sampler_dummy" % (k, k, other))
        lines.append("xsr%d r%d r%d vdd 0 ramtof_sampler_dummy" % (k, k, other))
    return "\n".join(lines)


def search_control(env):
    """Replica search for 250 MHz, as in the fine bench."""
    lines = [".save v(r0)", ".control"]
    lines += ringsearch.search(env, GUESS[env["process"]], SEARCH_STOP, SEARCH_CYCLES, main=False)
    lines += ["if $?found", 'echo "vctrl_v = $found"', "end", ".endc"]
    return "\n".join(lines)


def step_control(env, vctrl, stop, name):
    return "\n".join([
        ".save v(ref) v(m0) v(m8) v(run)",
        ".control",
        "alterparam vc = %.6f" % vctrl,
        "reset",
        "tran 20p %gn" % (stop * 1e9),
        "wrdata %s.txt v(ref) v(m0)-v(m8) v(run)" % name,
        ".endc",
    ])


def held_steps(waves, vdd, direction, steps=STEPS):
    """Per step: PH0 delay spread over the last cycles (ps), and its mean delay from REF (ps).

    A cycle with no PH0 crossing or with two is a slip, and gives a spread of one period.
    """
    edges, periods = ref_edges(direction, steps)
    refs = crossings(waves["time"], waves["ref"], vdd / 2)
    phase = crossings(waves["time"], waves["ph"], 0.0)
    if len(refs) < len(edges) - 1 or waves["time"][-1] < edges[-1]:
        raise SimulationError("run ends before the last REF step")
    results = []
    for step in range(steps + 1):
        last = HOLD_CYCLES + step * STEP_CYCLES
        period = periods[last - 1]
        delays = []
        for ref in refs[last - MEASURED_CYCLES:last]:
            after = phase[(phase > ref - period / 2) & (phase <= ref + period / 2)]
            delays.append(after[0] - ref if len(after) == 1 else np.nan)
        delays = np.array(delays)
        if np.isnan(delays).any():
            results.append((period * 1e12, np.nan))
        else:
            results.append(((delays.max() - delays.min()) * 1e12, delays.mean() * 1e12))
    return results


def range_held(results):
    """Largest offset in percent up to which every step holds lock in the wanted polarity."""
    held = 0.0
    for step, (spread, phase) in enumerate(results):
        if not (spread < LIMIT_PS and abs(phase) < PHASE_LIMIT_PS):
            break
        held = step * STEP_PCT
    return held


def release_delay(waves, vdd):
    """RUN's rise after the REF edge that clocks the flop, in ps."""
    refs = crossings(waves["time"], waves["ref"], vdd / 2)
    runs = crossings(waves["time"], waves["run"], vdd / 2)
    if len(runs) == 0 or len(refs) == 0:
        raise SimulationError("RUN never rose")
    before = refs[refs < runs[0]]
    if len(before) == 0:
        raise SimulationError("RUN rose before the first REF edge")
    return (runs[0] - before[-1]) * 1e12


def bench(env):
    netlist = open(env["netlist"]).read()
    parents = [c for c in ("ramtof_filter", "ramtof_sampler_dummy")
               if not re.search(r"^\.subckt\s+%s\b" % c, netlist, re.I | re.M)]
    if parents:
        print("%s not in the bench netlist, included from cells/" % ", ".join(parents), flush=True)
    kit = kit_cells(env, netlist)
    vdd = env["vdd"]

    # find the replica bias for 250 MHz
    ref_line = "vref refsrc 0 pulse 0 {refamp} 1n 100p 100p 1.9n 4n\nrref refsrc ref 50"
    text = body(env, ref_line, vdd) + "\n" + kit + "\n" + search_control(env)
    figures = run(env, "search", deck(env, "* ring lock range, replica search", text, parents=parents))
    if "vctrl_v" not in figures:
        raise SimulationError("replica search did not reach 1 ps of 4 ns in %d steps" % ringsearch.STEPS)
    report("search_steps", figures["search_steps"], "%d")
    report("vctrl_v", figures["vctrl_v"], "%.5f")

    # step REF away from 4 ns in each direction with the bias held; the replica stays stopped
    ranges = {}
    for name, direction in (("slow", -1), ("fast", 1)):
        source, last_edge = ref_source(env, direction)
        stop = last_edge + 0.5e-9
        text = body(env, source, 0) + "\n" + kit + "\n" + step_control(env, figures["vctrl_v"], stop, name)
        run(env, name, deck(env, "* ring lock range, REF %s" % name, text, parents=parents))
        waves = read_wrdata(env["dir"] / (name + ".txt"), ["ref", "ph", "run"])
        if name == "slow":
            report("run_after_ref_ps", release_delay(waves, vdd), "%.1f")
        results = held_steps(waves, vdd, direction)
        for step, (spread, phase) in enumerate(results):
            print("%s %.1f%%: PH0 spread %.2f ps, PH0 after REF %.1f ps"
                  % (name, step * STEP_PCT, spread, phase), flush=True)
        ranges[name] = range_held(results)
        report("range_%s_pct" % name, ranges[name], "%.1f")
        phase = results[int(round(WANTED_PCT / STEP_PCT))][1]
        if np.isfinite(phase):
            report("lock_phase_ps_%s3" % name, phase, "%.1f")

    report("lock_range_ok", int(min(ranges.values()) >= WANTED_PCT), "%d")


if __name__ == "__main__":
    main(bench)
