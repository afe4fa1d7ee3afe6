"""Wake-up from a held filter, with the bad-input stop cases"""
import numpy as np

from macro_netlist import LSB_NS, compile_logic, logic_shell, macro_core, read_events
from replica import MAX_STEP, filter_ic, locked_vctrl
from spicerun import SimulationError, deck, main, report, run

HOLD_MS = 1.0
PD_RELEASE_NS = 6.0
TRAIN = [60.0 + 8.0625 * k for k in range(62)]
LONG_STOP_NS = 580.0
DEAD_PAIR_NS = (620.0, 626.0)
END_NS = 650.0
STATE_CONVERT = 4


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
    widths = [2.0] * len(TRAIN) + [20.0, 2.0, 2.0]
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
        "save v(ref) v(stop) v(vctrl) v(ck0) v(sckl) v(lock) v(ready_mon)",
        "run",
        ".endc",
    ])
    run(env, "wake", deck(env, "* ramtof wake-up", body, parents=["ramtof_loop", "ramtof_analog"]))
    evaluate(read_events(env["dir"] / "ctrl_events.txt"), edges)


def evaluate(events, edges):
    convert = [e[0] for e in events["state"] if e[1] == STATE_CONVERT]
    if not convert:
        raise SimulationError("READY never rose")
    report("ready_ns", convert[0] - PD_RELEASE_NS, "%.2f")
    codes = events["code"]
    if not codes:
        raise SimulationError("no code after READY")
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
