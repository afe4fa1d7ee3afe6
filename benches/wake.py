"""Wake-up from a held filter, with the bad-input stop cases"""
import sys

import numpy as np

from macro_netlist import (LSB_NS, REF_PERIOD_NS, check_codes, compile_logic, epoch_ns, logic_shell, macro_core,
                           read_events, run_past_ready)
from replica import MAX_STEP, PERIOD_TOLERANCE, TARGET_PERIOD_NS, filter_ic, locked_vctrl, period_after
from spicerun import SimulationError, deck, main, read_wrdata, report, run

HOLD_MS = 1.0
PD_RELEASE_NS = 6.0
TRAIN = [60.0 + 8.0625 * k for k in range(62)]
LONG_STOP_NS = 580.0
# A 1 ns stop and another 2.5 ns after it. ARM falls up to 2.9 ns after STOP at ss_1v62_m40, so
# the second stop finds ARM still high, and only the receiver's disarm hold keeps it out.
DEAD_PAIR_NS = (620.0, 622.5)
DEAD_WIDTH_NS = 1.0
END_NS = 650.0
STATE_CONVERT = 4
STATE_OFF = 0
# REF stops during acquisition and returns later; the wake must complete from there
GAP_START_NS = 130.0
GAP_NS = 100.0
GAP_LIMIT_NS = 1100.0
# Stops run from well before the earliest READY, so at least three fall in the window after it
GAP_FIRST_STOP_NS = 300.0
GAP_STOP_PERIOD_NS = 24.3125
GAP_AFTER_READY_NS = 90.0
MIN_CODES = 2


def held_vctrl(env, vctrl):
    """VCTRL after the hold, from a power-down transient of the loop on transistors."""
    body = "\n".join([
        "vdd vdd vss {vdd}",
        "vss vss 0 0",
        "vzero zero vss 0",
        "xloop zero zero zero zero zero pb nb ckr vctrl up dn vdd vss ramtof_loop",
        "cwire_ckr ckr vss 15f",
        filter_ic(vctrl, top=""),
        ".tran 1u %.3fm 0 5u" % HOLD_MS,
        ".control",
        "set num_threads=1",
        "save v(vctrl) v(xloop.cpout)",
        "run",
        "meas tran held find v(vctrl) at=%.3fm" % HOLD_MS,
        "meas tran cpout find v(xloop.cpout) at=%.3fm" % HOLD_MS,
        'echo "held_v = $&held"',
        'echo "cpout_v = $&cpout"',
        ".endc",
    ])
    figures = run(env, "hold", deck(env, "* ramtof filter hold in power-down", body, parents=["ramtof_loop"]))
    for key in ("held_v", "cpout_v"):
        if key not in figures:
            raise SimulationError("hold run printed no %s" % key)
    return figures["held_v"], figures["cpout_v"]


def stop_schedule():
    edges = TRAIN + [LONG_STOP_NS] + list(DEAD_PAIR_NS)
    widths = [2.0] * len(TRAIN) + [20.0, DEAD_WIDTH_NS, DEAD_WIDTH_NS]
    return edges, widths


def bench(env):
    vlock = locked_vctrl(env)
    held, cpout = held_vctrl(env, vlock)
    report("droop_mv", 1000 * (vlock - held), "%.4f")
    report("hold_cpout_v", cpout, "%.4f")
    vvp, _ = compile_logic(env)
    edges, widths = stop_schedule()

    body = "\n".join([
        macro_core(env, PD_RELEASE_NS, edges, stop_widths=widths),
        logic_shell(env, vvp),
        filter_ic(held),
        ".tran 20p %.1fn 0 %s" % (END_NS, MAX_STEP),
        ".control",
        "set num_threads=1",
        "save v(ref) v(stop) v(vctrl) v(ck0) v(ckr) v(sckl) v(lock) v(ready_mon) v(pd) v(valid_mon)",
        "run",
        "wrdata replica.txt v(ckr)",
        "wrdata wake_wave.txt v(pd) v(vctrl) v(ready_mon) v(valid_mon)",
        ".endc",
    ])
    run(env, "wake", deck(env, "* ramtof wake-up", body, parents=["ramtof_loop", "ramtof_analog"]))
    events = read_events(env["dir"] / "ctrl_events.txt")
    fast_history(events, "wake")
    failures = lock_state(env, events, edges, "replica.txt", "")

    # Run the REF-gap case only while the wake stands. A failure of either withholds the wake
    # figures, and the bad-input row keeps its own.
    gap_failures = ref_gap(env, vvp, held) if not failures else ["REF-gap case not run"]
    evaluate(events, edges, valid=not failures and not gap_failures)
    if failures or gap_failures:
        print("wake does not stand: %s" % "; ".join(failures + gap_failures), file=sys.stderr, flush=True)


def fast_history(events, name):
    """Print each FAST edge of a run."""
    for time_ns, level in events["fast"]:
        print("%s: FAST %s at %.1f ns" % (name, "rose" if level else "fell", time_ns), flush=True)
    if not events["fast"]:
        print("%s: FAST stayed low" % name, flush=True)


def lock_state(env, events, stops, wave, prefix):
    """Replica period and codes after READY; returns what failed."""
    convert = [e[0] for e in events["state"] if e[1] == STATE_CONVERT]
    if not convert:
        return ["READY never rose"]
    ready = convert[-1]
    waves = read_wrdata(env["dir"] / wave, ["ckr"])
    try:
        period_ns = 1e9 * period_after(waves["time"], waves["ckr"], env["vdd"], ready * 1e-9)
    except SimulationError as error:
        return [str(error)]
    error_pct = 100.0 * (period_ns / TARGET_PERIOD_NS - 1.0)
    report(prefix + "replica_period_ps", 1000.0 * period_ns, "%.2f")
    report(prefix + "replica_period_error_pct", error_pct, "%.4f")
    codes = [c for c in events["code"] if c[0] > ready]
    _, wrong = check_codes(codes, [e[0] for e in events["stop"]], stops, epoch_ns(ready))
    report(prefix + "wrong_codes", wrong, "%d")
    failures = []
    if abs(error_pct) > 100.0 * PERIOD_TOLERANCE:
        failures.append("%sreplica period %.2f ps at READY" % (prefix, 1000.0 * period_ns))
    if len(codes) < MIN_CODES:
        failures.append("%s%d codes after READY" % (prefix, len(codes)))
    if wrong:
        failures.append("%s%d codes outside the window" % (prefix, wrong))
    return failures


def gap_edges():
    """REF rising edges with a gap during acquisition."""
    edges = []
    t = REF_PERIOD_NS / 2
    while t < GAP_LIMIT_NS:
        if not GAP_START_NS <= t < GAP_START_NS + GAP_NS:
            edges.append(t)
        t += REF_PERIOD_NS
    return edges


def ref_gap(env, vvp, held):
    """Wake with REF stopped during acquisition; returns what failed."""
    vdd = env["vdd"]
    back = GAP_START_NS + GAP_NS
    while back not in gap_edges():
        back += REF_PERIOD_NS / 2
    stops = [GAP_FIRST_STOP_NS + k * GAP_STOP_PERIOD_NS
             for k in range(int((GAP_LIMIT_NS - GAP_FIRST_STOP_NS) / GAP_STOP_PERIOD_NS))]
    body = "\n".join([
        macro_core(env, PD_RELEASE_NS, stops, ref_edges_ns=gap_edges()),
        logic_shell(env, vvp),
        filter_ic(held),
        ".tran 20p %.1fn 0 %s" % (GAP_LIMIT_NS, MAX_STEP),
        ".control",
        "set num_threads=1",
        "save v(ref) v(vctrl) v(ckr) v(ready_mon)",
        *run_past_ready(vdd, GAP_LIMIT_NS, GAP_AFTER_READY_NS),
        "meas tran gap_start_v find v(vctrl) at=%.4gn" % GAP_START_NS,
        "meas tran gap_end_v find v(vctrl) at=%.4gn" % back,
        "let gap_drift_mv = (gap_end_v - gap_start_v) * 1000",
        'echo "gap_vctrl_drift_mv = $&gap_drift_mv"',
        "wrdata gap_replica.txt v(ckr)",
        ".endc",
    ])
    figures = run(env, "wake_gap", deck(env, "* ramtof wake with REF stopped", body, parents=["ramtof_loop", "ramtof_analog"]))
    events = read_events(env["dir"] / "ctrl_events.txt")
    fast_history(events, "wake_gap")
    if "gap_vctrl_drift_mv" in figures:
        report("gap_vctrl_drift_mv", figures["gap_vctrl_drift_mv"], "%.3f")
    downs = [e[0] for e in events["state"] if e[1] == STATE_OFF and GAP_START_NS < e[0] < back]
    report("gap_ref_loss_ns", downs[0] - GAP_START_NS if downs else -1, "%.1f")
    failures = lock_state(env, events, stops, "gap_replica.txt", "gap_")
    codes = [c for c in events["code"] if c[0] > back]
    if not downs:
        failures.append("the logic did not see REF stop")
    if not codes:
        failures.append("no code after REF returned")
    if failures:
        return failures
    report("gap_first_code_ns", codes[0][0] - back, "%.2f")
    return []


def evaluate(events, edges, valid=True):
    """Wake figures, printed only when valid, and the bad-input count."""
    convert = [e[0] for e in events["state"] if e[1] == STATE_CONVERT]
    if not convert:
        raise SimulationError("READY never rose")
    codes = events["code"]
    if not codes:
        raise SimulationError("no code after READY")
    if valid:
        report("ready_ns", convert[0] - PD_RELEASE_NS, "%.2f")
        report("first_code_ns", codes[0][0] - PD_RELEASE_NS, "%.2f")

    # Match every capture after PD release to the STOP edge that caused it. A power-up edge on SCKL
    # while PD holds the logic in reset converts nothing, which is all the specification asks there.
    captures = [e[0] for e in events["stop"] if e[0] > PD_RELEASE_NS]
    errors = 0
    source = []
    for capture in captures:
        before = [t for t in edges if 0 < capture - t < 3.0]
        if len(before) != 1:
            print("capture at %.2f ns matches no STOP edge" % capture)
            errors += 1
        source.append(before[0] if before else None)

    # Pair codes with captures in order
    residuals = []
    for code in codes:
        earlier = [(c, s) for c, s in zip(captures, source) if c < code[0]]
        if not earlier or earlier[-1][1] is None:
            errors += 1
            continue
        residuals.append(code[1] - earlier[-1][1] / LSB_NS)
        print("code %4d at %.2f ns from STOP at %.4f ns" % (code[1], code[0], earlier[-1][1]))
    if len(codes) != len([c for c in captures if c > convert[0]]):
        print("%d codes for %d captures after READY" % (len(codes), len([c for c in captures if c > convert[0]])))
        errors += 1

    # Check the long STOP and the stop in the dead time
    long_captures = [c for c in captures if LONG_STOP_NS < c < LONG_STOP_NS + 22.0]
    if len(long_captures) != 1:
        print("20 ns STOP gave %d captures" % len(long_captures))
        errors += 1
    dead_captures = [c for c in captures if DEAD_PAIR_NS[1] < c < DEAD_PAIR_NS[1] + 3.0]
    first_captures = [c for c in captures if DEAD_PAIR_NS[0] < c < DEAD_PAIR_NS[0] + 3.0]
    if len(first_captures) != 1 or dead_captures:
        print("dead-time pair gave %d and %d captures" % (len(first_captures), len(dead_captures)))
        errors += 1
    spread = np.ptp(residuals) if residuals else np.inf
    if spread > 2.0:
        print("codes disagree with their STOP edges by %.2f LSB" % spread)
        errors += 1
    report("code_spread_lsb", spread, "%.3f")
    report("bad_input_errors", errors, "%d")


if __name__ == "__main__":
    main(bench)
