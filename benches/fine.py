"""Fine-phase skew, ring mismatch and DNL of the injection-locked ring"""
import re

import numpy as np

from spicerun import SimulationError, crossings, deck, main, read_wrdata, report, run

PERIOD = 4e-9
STEP = PERIOD / 16
STOP = 48e-9
WINDOW = 32e-9
CYCLES = 2
GUESS = {"tt": (0.78, 0.84), "ss": (0.88, 0.94), "ff": (0.74, 0.80)}
RAMP_MV = 120.0
RAMP_CLOCKS = 48
CLOCK = 2.5e-9


def phases(prefix):
    return " ".join("%s%d" % (prefix, k) for k in range(16))


def has_cell(netlist, name):
    return re.search(r"^\.subckt\s+%s\b" % name, netlist, re.I | re.M) is not None


def ring_body(env, netlist):
    """Main ring injected from REF, replica with REF low, one bias, the filter in front."""
    vdd = env["vdd"]
    # load the replica as the main ring, with the sampler input copy where it is listed
    replica_load = has_cell(netlist, "ramtof_sampler_dummy")
    lines = [
        ".param vc=0.85 refamp=%g" % vdd,
        "vdd vdd 0 %g" % vdd,
        "vddm vddm 0 %g" % vdd,
        "ven en 0 %g" % vdd,
        "vtrack track 0 %g" % vdd,
        # release RUN just after a REF edge, as the wake sequence does
        "vrun run 0 pwl 0 0 1.3n 0 1.4n %g" % vdd,
        "vref refsrc 0 pulse 0 {refamp} 1n 100p 100p 1.9n 4n",
        "rref refsrc ref 50",
        "vcp cpout 0 {vc}",
        "xfilter cpout track 0 vctrl vdd 0 ramtof_filter",
        "xbias vctrl en pb nb vdd 0 ramtof_bias",
        "xmain ref run pb nb %s ck0m ck8m vddm 0 ramtof_ilo" % phases("m"),
        "xreplica 0 run pb nb %s ck0r ck8r vdd 0 ramtof_ilo" % phases("r"),
    ]
    for name in ("ck0m", "ck8m", "ck0r", "ck8r"):
        lines.append("c%s %s 0 10f" % (name, name))
    for k in range(16):
        other = (k + 8) % 16
        lines.append("xsm%d m%d m%d 0 qm%d vdd 0 ramtof_sampler" % (k, k, other, k))
        lines.append("xsr%d r%d r%d vdd 0 ramtof_sampler_dummy" % (k, k, other))
    return "\n".join(lines), replica_load


def ring_control(env):
    """Secant search on the replica period, then the injected run at the found bias."""
    half = env["vdd"] / 2
    diff = " ".join("v(m%d)-v(m%d)" % (k, (k + 8) % 16) for k in range(16))
    saves = " ".join("v(m%d)" % k for k in range(16))
    first, second = GUESS[env["process"]]
    lines = [".save v(ref) v(r0) v(xmain.inj) i(vddm) " + saves, ".control", "set v0 = %g" % first, "set v1 = %g" % second]

    # search with REF held low; every run also gives the main ring's free-running period
    # Each run measures over the same window as the locked run, because the bias lines are
    # still settling from the ring start and drift the same way in every run.
    # Values are kept in shell variables because each transient starts a new plot.
    for k in range(3):
        lines += [
            "alterparam vc = $v%d" % k,
            "alterparam refamp = 0",
            "reset",
            "tran 20p %gn" % (STOP * 1e9),
            "meas tran ta when v(r0)=%g rise=1 td=%gn" % (half, WINDOW * 1e9),
            "meas tran tb when v(r0)=%g rise=%d td=%gn" % (half, CYCLES + 1, WINDOW * 1e9),
            "meas tran tc when v(m0)=%g rise=1 td=%gn" % (half, WINDOW * 1e9),
            "meas tran td when v(m0)=%g rise=%d td=%gn" % (half, CYCLES + 1, WINDOW * 1e9),
            "let replica = (tb - ta) / %d" % CYCLES,
            "let free = (td - tc) / %d" % CYCLES,
            'set p%d = "$&replica"' % k,
            'set q%d = "$&free"' % k,
            'echo "search vctrl $v%d replica_s $p%d main_s $q%d"' % (k, k, k),
        ]
        if k >= 1:
            lines += ["let next = $v%d - ($p%d - %g) * ($v%d - $v%d) / ($p%d - $p%d)"
                      % (k, k, PERIOD, k, k - 1, k, k - 1),
                      'set v%d = "$&next"' % (k + 1)]
    lines += [
        "let e_pct = 100 * ($p2 / $q2 - 1)",
        'echo "e_pct = $&e_pct"',
        'echo "vctrl_v = $v3"',

        # lock the main ring at the found bias; the replica checks the search
        "alterparam vc = $v3",
        "alterparam refamp = %g" % env["vdd"],
        "reset",
        "tran 20p %gn" % (STOP * 1e9),
        "meas tran ta when v(r0)=%g rise=1 td=%gn" % (half, WINDOW * 1e9),
        "meas tran tb when v(r0)=%g rise=%d td=%gn" % (half, CYCLES + 1, WINDOW * 1e9),
        "let replica_period_ps = 1e12 * (tb - ta) / %d" % CYCLES,
        'echo "replica_period_ps = $&replica_period_ps"',
        "meas tran supply avg i(vddm) from=%gn to=%gn" % ((STOP - CYCLES * PERIOD) * 1e9, STOP * 1e9),
        "let supply_ma = -1000 * supply",
        "meas tran inj_rise when v(xmain.inj)=%g rise=1 td=%gn" % (half, WINDOW * 1e9),
        "meas tran inj_fall when v(xmain.inj)=%g fall=1 td=%gn" % (half, WINDOW * 1e9),
        "let pulse_ps = 1e12 * (inj_fall - inj_rise)",
        'echo "pulse_ps = $&pulse_ps"',
        'echo "supply_ma = $&supply_ma"',
        "wrdata locked.txt v(ref) " + diff,
        ".endc",
    ]
    return "\n".join(lines)


def offset_body(env):
    """Sixteen samplers on a slow differential ramp, clocked repeatedly."""
    vdd = env["vdd"]
    span = RAMP_CLOCKS * CLOCK
    lines = [
        "vdd vdd 0 %g" % vdd,
        "vcm cm 0 %g" % (vdd / 2),
        "vdiff d 0 pwl 0 %gm %gn %gm" % (-RAMP_MV, span * 1e9, RAMP_MV),
        "ep inp cm d 0 0.5",
        "en inn cm d 0 -0.5",
        "vck cksrc 0 pulse 0 %g %gn 100p 100p %gn %gn" % (vdd, CLOCK * 1e9 / 2, CLOCK * 1e9 / 2 - 0.1, CLOCK * 1e9),
        "rck cksrc ck 50",
    ]
    for k in range(16):
        lines.append("xs%d inp inn ck q%d vdd 0 ramtof_sampler" % (k, k))
        lines.append("cq%d q%d 0 5f" % (k, k))
    lines += [
        ".control",
        "tran 20p %gn" % (span * 1e9),
        "wrdata offsets.txt v(ck) v(d) " + " ".join("v(q%d)" % k for k in range(16)),
        ".endc",
    ]
    return "\n".join(lines)


def sampler_offsets(env):
    """Input voltage at which each sampler first decides INP above INN."""
    figures = run(env, "offsets", deck(env, "* fine sampler offsets", offset_body(env)))
    names = ["ck", "d"] + ["q%d" % k for k in range(16)]
    waves = read_wrdata(env["dir"] / "offsets.txt", names)
    half = env["vdd"] / 2
    edges = crossings(waves["time"], waves["ck"], half, rising=False)
    if len(edges) < RAMP_CLOCKS - 2:
        raise SimulationError("sampler clock edges missing")
    levels = np.interp(edges, waves["time"], waves["d"])
    offsets = []
    for k in range(16):
        decisions = np.interp(edges, waves["time"], waves["q%d" % k]) > half
        if decisions[0] or not decisions[-1]:
            raise SimulationError("sampler %d did not flip inside the ramp" % k)
        first = int(np.argmax(decisions))
        offsets.append(0.5 * (levels[first] + levels[first - 1]))
    return np.array(offsets), figures["_wall_s"]


def bench(env):
    netlist = open(env["netlist"]).read()
    body, replica_load = ring_body(env, netlist)
    if not replica_load:
        print("sampler dummy not in the bench netlist, included from cells/", flush=True)
    parents = [] if replica_load else ["ramtof_sampler_dummy"]
    figures = run(env, "rings", deck(env, "* fine phases, main and replica", body + "\n" + ring_control(env),
                                     parents=parents))
    for name in ("vctrl_v", "e_pct", "replica_period_ps", "supply_ma"):
        if name not in figures:
            raise SimulationError("%s missing from the ring run" % name)
    if abs(figures["replica_period_ps"] * 1e-12 - PERIOD) > 0.01 * PERIOD:
        raise SimulationError("replica search missed 250 MHz: %g ps" % figures["replica_period_ps"])

    # measure the locked crossings
    names = ["ref"] + ["p%d" % k for k in range(16)]
    waves = read_wrdata(env["dir"] / "locked.txt", names)
    time = waves["time"]
    ref_edges = crossings(time, waves["ref"], env["vdd"] / 2)
    start = STOP - (CYCLES + 1) * PERIOD
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < STOP - PERIOD)]
    if len(ref_edges) < CYCLES:
        raise SimulationError("REF edges missing in the locked window")
    delays = np.zeros((len(ref_edges), 16))
    slopes = np.zeros(16)
    for k in range(16):
        signal = waves["p%d" % k]
        edges = crossings(time, signal, 0.0)
        for row, ref in enumerate(ref_edges):
            after = edges[(edges > ref) & (edges <= ref + PERIOD)]
            if len(after) != 1:
                raise SimulationError("phase %d crossing missing after REF at %g" % (k, ref))
            delays[row, k] = after[0] - ref
        # take the crossing slope from the last crossing
        index = np.searchsorted(time, edges[-1])
        slopes[k] = (signal[index] - signal[index - 1]) / (time[index] - time[index - 1])
    # unwrap so phase k follows phase k-1
    for k in range(1, 16):
        while delays[:, k].mean() < delays[:, k - 1].mean():
            delays[:, k] += PERIOD
    drift = np.abs(delays[-1] - delays[0]).max()
    mean = delays.mean(axis=0)
    t_inj = mean[0]
    skew = mean - t_inj - STEP * np.arange(16)
    skew -= skew.mean()

    offsets, offset_wall = sampler_offsets(env)
    decisions = mean + offsets / slopes
    steps = np.diff(np.append(decisions, decisions[0] + PERIOD))
    dnl = np.abs(steps - STEP).max() / STEP
    dnl_rings = np.abs(np.diff(np.append(mean, mean[0] + PERIOD)) - STEP).max() / STEP

    for k in range(16):
        report("skew_%d_ps" % k, skew[k] * 1e12, "%.3f")
    report("t_inj_ps", t_inj * 1e12, "%.2f")
    report("lock_drift_ps", drift * 1e12, "%.3f")
    report("e_pct", figures["e_pct"], "%.4f")
    report("vctrl_v", figures["vctrl_v"], "%.4f")
    report("replica_period_ps", figures["replica_period_ps"], "%.2f")
    report("supply_ma", figures["supply_ma"], "%.4f")
    report("pulse_ps", figures["pulse_ps"], "%.1f")
    report("sampler_offset_max_mv", np.abs(offsets).max() * 1e3, "%.2f")
    report("dnl_rings_lsb", dnl_rings, "%.4f")
    report("dnl_lsb", dnl, "%.4f")
    print("ring run %.1f s wall, offset run %.1f s wall" % (figures["_wall_s"], offset_wall), flush=True)


if __name__ == "__main__":
    main(bench)
