"""Locked filter voltage, found on the replica loop of this corner"""
import numpy as np

from spicerun import SimulationError, crossings, deck, run

FILTER = "xloop.xfilter"
TARGET_PERIOD_NS = 4.0
# Whole-macro runs cap the timestep at 30 ps with trtol 7 (doc/notes/mixed-deck-step-control.md).
# The replica search uses the same cap, because the simulated ring period moves with it.
MAX_STEP = "30p"


def filter_ic(vctrl, top="xana"):
    """Initial conditions that start the filter at vctrl; the top-level VCTRL net is vctrl."""
    prefix = top + "." if top else ""
    return ".ic v(vctrl)=%.5f v(%s%s.filter_r)=%.5f" % (vctrl, prefix, FILTER, vctrl)


# What ngspice prints when the replica gives fewer than 11 rises in the window
TOO_SLOW = (r"measure\s+last\s+when.*out of interval", r'RHS "\(last - first\) / 8 \* 1e9" invalid',
            r"&period_ns: no such variable")


def replica_period_ns(env, vctrl, name, max_step=MAX_STEP, slow_ok=False):
    """Free-running period of the replica ring with the filter held at vctrl. With slow_ok, a ring
    too slow for 11 rises in the window gives None instead of an error."""
    body = "\n".join([
        "vdd vdd vss {vdd}",
        "vss vss 0 0",
        "ven en vss {vdd}",
        "vtrack track vss 0",
        "vrun run vss pwl(0 0 2n 0 2.1n {vdd})",
        # one REF edge releases the replica, then REF stays low
        "vref ref_src vss pwl(0 0 2.45n 0 2.55n {vdd} 4.45n {vdd} 4.55n 0)",
        "rref ref_src ref 50",
        "xloop ref run en track vss pb nb ckr vctrl up dn vdd vss ramtof_loop",
        "cwire_ckr ckr vss 15f",
        filter_ic(vctrl, top=""),
        ".tran 20p 60n 0 %s" % max_step,
        ".control",
        "set num_threads=1",
        "save v(ckr) v(vctrl)",
        "run",
        "meas tran first when v(ckr)=%.4f rise=3" % (env["vdd"] / 2),
        "meas tran last when v(ckr)=%.4f rise=11" % (env["vdd"] / 2),
        "let period_ns = (last - first) / 8 * 1e9",
        'echo "replica_period_ns = $&period_ns"',
        ".endc",
    ])
    figures = run(env, name, deck(env, "* replica period at %.4f V" % vctrl, body, parents=["ramtof_loop"]), log=False,
                  tolerate=TOO_SLOW if slow_ok else ())
    if "replica_period_ns" not in figures and slow_ok:
        return None
    if "replica_period_ns" not in figures:
        raise SimulationError("replica did not oscillate at VCTRL = %.4f V" % vctrl)
    return figures["replica_period_ns"]


def locked_vctrl(env, iterations=8, max_step=MAX_STEP):
    """Secant search of VCTRL for a 4 ns replica period, a fixed number of steps."""
    # Step on frequency, which is closer to linear in VCTRL than the period. A ring too slow to
    # measure at the first pair moves the pair up by 0.1 V, at most four times.
    start = 0.80
    for attempt in range(5):
        first = replica_period_ns(env, start, "replica_start_%d" % attempt, max_step, slow_ok=True)
        if first is not None or start + 0.15 > env["vdd"] - 0.2:
            break
        start += 0.1
    if first is None:
        raise SimulationError("replica too slow to measure up to VCTRL = %.2f V" % start)
    points = [(start, 1 / first), (start + 0.05, 1 / replica_period_ns(env, start + 0.05, "replica_1", max_step))]
    for step in range(iterations):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(1 / f1 - TARGET_PERIOD_NS) < 1e-3:
            break
        if f1 == f0:
            raise SimulationError("replica period does not move with VCTRL near %.3f V" % v1)
        v2 = v1 + (1 / TARGET_PERIOD_NS - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, v1 - 0.08, 0.2), v1 + 0.08, env["vdd"] - 0.2)
        points.append((v2, 1 / replica_period_ns(env, v2, "replica_%d" % (step + 2), max_step)))
    vctrl, frequency = points[-1]
    if abs(1 / frequency - TARGET_PERIOD_NS) > 4e-3:
        raise SimulationError("replica search ended at %.4f ns, VCTRL %.4f V" % (1 / frequency, vctrl))
    print("%s: replica locks at VCTRL = %.4f V (period %.5f ns)" % (env["corner"], vctrl, 1 / frequency), flush=True)
    return vctrl


# The replica period at READY must lie within 0.1% of REF's
PERIOD_TOLERANCE = 1e-3
PERIOD_CYCLES = 16


def period_after(time_s, clock, vdd, start_s, cycles=PERIOD_CYCLES):
    """Mean period in seconds over the given number of clock cycles from the first rise after start_s."""
    time_s = np.asarray(time_s, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time_s.shape != clock.shape or time_s.size < 2 or not np.all(np.isfinite(clock)):
        raise SimulationError("clock waveform is garbled")
    edges = crossings(time_s, clock, vdd / 2, rising=True)
    edges = edges[edges > start_s]
    if edges.size < cycles + 1:
        raise SimulationError("%d clock rises after %.1f ns, %d needed" % (edges.size, start_s * 1e9, cycles + 1))
    return (edges[cycles] - edges[0]) / cycles
