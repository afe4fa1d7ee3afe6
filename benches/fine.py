"""Fine-phase skew, ring mismatch and DNL of the injection-locked ring"""
import re

import numpy as np

import finephase
import ringsearch
from spicerun import SimulationError, crossings, deck, main, read_wrdata, report, run

PERIOD = finephase.PERIOD
# The bias lines take about 50 ns to settle after the rings start, so every run is measured late.
# The injected run is longer still, because at ss_1v62_m40 the lock closes only about 20% a cycle.
SEARCH_STOP = 68e-9
LOCK_STOP = 96e-9
SEARCH_CYCLES = 2
LOCK_CYCLES = 4
# First guess, replica slope there (Hz/V) and change of slope (Hz/V per V) for each process, fitted
# to the searches of the ten mismatch samples of each corner in the CI run on commit 3f347cd. The
# first guesses are moved by the change of the locked VCTRL with the doubled bias lines (loop bench,
# +0.7, +1.7 and +1.0 mV). They only save search runs: the secant takes over wherever the second
# guess misses by more than 1 ps.
START = {"tt": (0.8282, 878e6, -0.41e9), "ss": (0.9297, 352e6, -0.84e9), "ff": (0.8055, 1061e6, -2.6e9)}
# The offset ramp rises 5 mV a clock, the resolution of the offsets. Sampler offsets so far lie
# within 70 mV, so the narrow ramp usually serves, and the wide one is run only when it does not.
RAMP_STEP_MV = 5.0
RAMPS_MV = (80.0, 120.0)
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
    """Secant search of the replica period to 1 ps, then the injected run at the found bias."""
    half = env["vdd"] / 2
    diff = " ".join("v(m%d)-v(m%d)" % (k, (k + 8) % 16) for k in range(16))
    saves = " ".join("v(m%d)" % k for k in range(16))
    lines = [".save v(ref) v(r0) v(xmain.inj) i(vddm) " + saves, ".control"]
    first, slope, bend = START[env["process"]]
    lines += ringsearch.slope_search(env, first, slope, bend, SEARCH_STOP, SEARCH_CYCLES)
    lines += [
        "if $?found",
        "let e_pct = 100 * ($replica_s / $main_s - 1)",
        'echo "e_pct = $&e_pct"',
        'echo "vctrl_v = $found"',
        "let replica_search_ps = 1e12 * $replica_s",
        'echo "replica_search_ps = $&replica_search_ps"',

        # lock the main ring at the found bias; the replica checks the search
        "alterparam vc = $found",
        "alterparam refamp = %g" % env["vdd"],
        "reset",
        "tran 20p %gn" % (LOCK_STOP * 1e9),
        "meas tran ta when v(r0)=%g rise=1 td=%gn" % (half, (LOCK_STOP - (LOCK_CYCLES + 1.2) * PERIOD) * 1e9),
        "meas tran tb when v(r0)=%g rise=%d td=%gn" % (half, LOCK_CYCLES + 1, (LOCK_STOP - (LOCK_CYCLES + 1.2) * PERIOD) * 1e9),
        "let replica_period_ps = 1e12 * (tb - ta) / %d" % LOCK_CYCLES,
        'echo "replica_period_ps = $&replica_period_ps"',
        "meas tran supply avg i(vddm) from=%gn to=%gn" % ((LOCK_STOP - LOCK_CYCLES * PERIOD) * 1e9, LOCK_STOP * 1e9),
        "let supply_ma = -1000 * supply",
        "meas tran inj_rise when v(xmain.inj)=%g rise=1 td=%gn" % (half, (LOCK_STOP - PERIOD - 0.5e-9) * 1e9),
        "meas tran inj_fall when v(xmain.inj)=%g fall=1 td=%gn" % (half, (LOCK_STOP - PERIOD - 0.5e-9) * 1e9),
        "let pulse_ps = 1e12 * (inj_fall - inj_rise)",
        'echo "pulse_ps = $&pulse_ps"',
        'echo "supply_ma = $&supply_ma"',
        "wrdata locked.txt v(ref) " + diff,
        "end",
        ".endc",
    ]
    return "\n".join(lines)


def ramp_clocks(ramp_mv):
    return int(round(2 * ramp_mv / RAMP_STEP_MV))


def offset_body(env, ramp_mv, waves):
    """Sixteen samplers on a slow differential ramp from -ramp_mv to ramp_mv, clocked repeatedly."""
    vdd = env["vdd"]
    span = ramp_clocks(ramp_mv) * CLOCK
    lines = [
        "vdd vdd 0 %g" % vdd,
        # the ramp as the sources give it, for reading the levels back
        "vdiff d 0 pwl 0 %gm %gn %gm" % (-ramp_mv, span * 1e9, ramp_mv),
        # drive each input with half the ramp about mid-supply, through 50 ohm
        "vinp inpsrc 0 pwl 0 %gm %gn %gm" % (vdd / 2e-3 - ramp_mv / 2, span * 1e9, vdd / 2e-3 + ramp_mv / 2),
        "vinn innsrc 0 pwl 0 %gm %gn %gm" % (vdd / 2e-3 + ramp_mv / 2, span * 1e9, vdd / 2e-3 - ramp_mv / 2),
        "rinp inpsrc inp 50",
        "rinn innsrc inn 50",
        "cinp inp 0 20f",
        "cinn inn 0 20f",
        "vck cksrc 0 pulse 0 %g %gn 100p 100p %gn %gn" % (vdd, CLOCK * 1e9 / 2, CLOCK * 1e9 / 2 - 0.1, CLOCK * 1e9),
        "rck cksrc ck 50",
    ]
    for k in range(16):
        lines.append("xs%d inp inn ck q%d vdd 0 ramtof_sampler" % (k, k))
        lines.append("cq%d q%d 0 5f" % (k, k))
    lines += [
        ".control",
        "tran 20p %gn" % (span * 1e9),
        "wrdata %s v(ck) v(d) " % waves + " ".join("v(q%d)" % k for k in range(16)),
        ".endc",
    ]
    return "\n".join(lines)


def ramp_offsets(path, vdd, ramp_mv):
    """Offsets of the samplers from one ramp run, or None where a sampler did not flip inside it."""
    names = ["ck", "d"] + ["q%d" % k for k in range(16)]
    waves = read_wrdata(path, names)
    half = vdd / 2
    edges = crossings(waves["time"], waves["ck"], half, rising=False)
    if len(edges) < ramp_clocks(ramp_mv) - 2:
        raise SimulationError("sampler clock edges missing")
    levels = np.interp(edges, waves["time"], waves["d"])
    offsets = []
    for k in range(16):
        decisions = np.interp(edges, waves["time"], waves["q%d" % k]) > half
        if decisions[0] or not decisions[-1]:
            print("sampler %d did not flip inside +-%g mV" % (k, ramp_mv), flush=True)
            return None
        first = int(np.argmax(decisions))
        offsets.append(0.5 * (levels[first] + levels[first - 1]))
    return np.array(offsets)


def sampler_offsets(env):
    """Input voltage at which each sampler first decides INP above INN."""
    wall = 0.0
    for ramp_mv in RAMPS_MV:
        name = "offsets_%dmv" % ramp_mv
        figures = run(env, name, deck(env, "* fine sampler offsets", offset_body(env, ramp_mv, name + ".txt")))
        wall += figures["_wall_s"]
        offsets = ramp_offsets(env["dir"] / (name + ".txt"), env["vdd"], ramp_mv)
        if offsets is not None:
            return offsets, wall
    raise SimulationError("a sampler did not flip inside the widest ramp, +-%g mV" % RAMPS_MV[-1])


def locked_run(env, title):
    """The replica search and the injected run of both rings, with the ring figures printed and
    the locked cycles read: the figures, and each cycle's crossing delays and slopes."""
    netlist = open(env["netlist"]).read()
    body, replica_load = ring_body(env, netlist)
    if not replica_load:
        print("sampler dummy not in the bench netlist, included from cells/", flush=True)
    parents = [] if replica_load else ["ramtof_sampler_dummy"]
    figures = run(env, "rings", deck(env, title, body + "\n" + ring_control(env), parents=parents))
    if "vctrl_v" not in figures:
        raise SimulationError("replica search did not reach 1 ps of 4 ns in %d steps" % ringsearch.STEPS)
    for name in ("search_steps", "replica_search_ps", "e_pct", "replica_period_ps", "supply_ma", "pulse_ps"):
        if name not in figures:
            raise SimulationError("%s missing from the ring run" % name)

    # print the ring figures first, so that a sample that fails still shows them
    report("search_steps", figures["search_steps"], "%d")
    report("vctrl_v", figures["vctrl_v"], "%.5f")
    report("replica_search_ps", figures["replica_search_ps"], "%.2f")
    report("replica_period_ps", figures["replica_period_ps"], "%.2f")
    report("e_pct", figures["e_pct"], "%.4f")
    report("pulse_ps", figures["pulse_ps"], "%.1f")
    report("supply_ma", figures["supply_ma"], "%.4f")
    if abs(figures["replica_period_ps"] * 1e-12 - PERIOD) > 0.001 * PERIOD:
        raise SimulationError("replica moved off 4 ns in the locked run: %.2f ps" % figures["replica_period_ps"])

    # the locked crossings over the last cycles
    time_s, ref, phases = finephase.read_phases(env["dir"] / "locked.txt", env["vdd"])
    start = LOCK_STOP - (LOCK_CYCLES + 1.5) * PERIOD
    delays, slopes = finephase.locked_delays(time_s, ref, phases, env["vdd"], start, LOCK_STOP)
    return figures, delays, slopes


def bench(env):
    figures, delays, slopes = locked_run(env, "* fine phases, main and replica")
    offsets, offset_wall = sampler_offsets(env)
    result = finephase.phase_figures(delays, slopes, offsets, drift_limit=np.inf)
    report("skew_0_ps", result["skew"][0] * 1e12, "%.3f")
    report("t_inj_ps", result["t_inj"] * 1e12, "%.2f")
    report("lock_drift_ps", result["drift"] * 1e12, "%.3f")
    if result["drift"] > finephase.DRIFT_LIMIT:
        raise SimulationError("PH delay drifts by %.2f ps over the last %d cycles, so the sample is not locked"
                              % (result["drift"] * 1e12, len(delays)))

    for k in range(1, 16):
        report("skew_%d_ps" % k, result["skew"][k] * 1e12, "%.3f")
    report("sampler_offset_max_mv", np.abs(offsets).max() * 1e3, "%.2f")
    report("dnl_rings_lsb", result["dnl_rings_lsb"], "%.4f")
    report("dnl_lsb", result["dnl_lsb"], "%.4f")
    print("ring run %.1f s wall, offset run %.1f s wall" % (figures["_wall_s"], offset_wall), flush=True)


if __name__ == "__main__":
    main(bench)
