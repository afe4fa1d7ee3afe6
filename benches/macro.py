"""Whole-macro conversion bench"""
import numpy as np

from macro_netlist import (LSB_NS, REF_PERIOD_NS, compile_logic, lock_phase_ok, logic_shell,
                           macro_core, read_events)
from replica import MAX_STEP, locked_vctrl, filter_ic
from spicerun import SimulationError, deck, main, report, run

PD_RELEASE_NS = 6.0
FIRST_STOP_NS = 560.3
STOP_STEP_NS = 4 * REF_PERIOD_NS + LSB_NS / 2
STOPS = 64
STATE_CONVERT = 4


def stop_times():
    return [FIRST_STOP_NS + k * STOP_STEP_NS for k in range(STOPS)]


def bench(env):
    vctrl = locked_vctrl(env)
    vvp, tcq = compile_logic(env)
    stops = stop_times()
    stop_ns = stops[-1] + 3 * REF_PERIOD_NS + 4.0

    body = "\n".join([
        macro_core(env, PD_RELEASE_NS, stops),
        logic_shell(env, vvp),
        filter_ic(vctrl),
        ".tran 20p %.1fn 0 %s" % (stop_ns, MAX_STEP),
        ".control",
        "set num_threads=1",
        "save v(ref) v(stop) v(vctrl) v(ck0) v(ckr) v(sckl) v(lock) v(xana.ph0) v(xana.ph8) v(xana.xmain.inj) i(vdd)",
        "run",
        "meas tran supply_avg avg i(vdd) from=%.1fn to=%.1fn" % (stops[0], stops[-1]),
        "let active_uw = -supply_avg * %.4f * 1e6" % env["vdd"],
        'echo "macro_supply_uw = $&active_uw"',
        "wrdata lockphase.txt v(xana.ph0)-v(xana.ph8) v(xana.xmain.inj)",
        ".endc",
    ])
    figures = run(env, "macro", deck(env, "* ramtof whole macro", body, parents=["ramtof_loop", "ramtof_analog"]))
    events = read_events(env["dir"] / "ctrl_events.txt")
    evaluate(env, events, stops, tcq)
    report("lock_phase_ok", lock_phase_ok(env["dir"] / "lockphase.txt", env["vdd"]), "%d")
    report("sim_wall_s", figures["_wall_s"], "%.1f")


def evaluate(env, events, stops, tcq):
    """Compare codes with the true intervals from the epoch."""
    figures = conversion_figures(events, stops)
    figures["counter_clock_to_q_ps"] = tcq
    for name in ("epoch_ns", "lost_stops", "missing_codes", "offset_lsb", "error_lsb",
                 "capture_margin_ns", "counter_clock_to_q_ps"):
        report(name, figures[name], "%.4f")
    return figures


def conversion_figures(events, stops):
    """Error, offset, missing codes and capture margin of a stop sweep."""
    convert = [e[0] for e in events["state"] if e[1] == STATE_CONVERT]
    if not convert:
        raise SimulationError("READY never rose")

    # Take the epoch as the REF rising edge (50% at 2 ns + k periods) that READY followed
    first_edge = REF_PERIOD_NS / 2
    epoch = first_edge + REF_PERIOD_NS * np.floor((convert[0] - first_edge) / REF_PERIOD_NS)
    if epoch > stops[0] - 2 * REF_PERIOD_NS:
        raise SimulationError("READY at %.1f ns, too late for the first stop at %.1f ns" % (epoch, stops[0]))

    codes = events["code"]
    captures = [e[0] for e in events["stop"]]
    print("stop  true_lsb  code  fine  residual", flush=True)
    matched = []
    for index, stop in enumerate(stops):
        after = [c for c in codes if stop < c[0] < stop + STOP_STEP_NS]
        capture = [c for c in captures if stop < c < stop + 3.0]
        if len(after) != 1 or len(capture) != 1:
            print("%3d  %8.2f  lost (%d codes, %d captures)" % (index, (stop - epoch) / LSB_NS, len(after), len(capture)))
            continue
        true = (stop - epoch) / LSB_NS
        code = after[0][1]
        unwrapped = code + 8192 * np.round((true - code) / 8192)
        matched.append((index, stop, capture[0], true, unwrapped, after[0][2]))
        print("%3d  %8.2f  %4d  %4d  %7.2f" % (index, true, code, after[0][2], unwrapped - true), flush=True)
    if not matched:
        raise SimulationError("no stop was converted")

    lost = len(stops) - len(matched)
    fines = {m[5] for m in matched}
    residual = np.array([m[4] - m[3] for m in matched])
    offset = residual.mean()
    return {
        "epoch_ns": epoch,
        "lost_stops": lost,
        "missing_codes": lost + (16 - len(fines)),
        "offset_lsb": offset + 0.5,
        "error_lsb": float(np.max(np.abs(residual - offset))),
        "capture_margin_ns": capture_margin(events, matched),
    }


def capture_margin(events, matched):
    """Smallest time between a capture and a change of the counter that its fine code selects."""
    changes = {"a": np.array([e[0] for e in events["count_a"]]), "b": np.array([e[0] for e in events["count_b"]])}
    worst = np.inf
    for _, _, capture, _, _, fine in matched:
        counter = changes["a"] if 6 <= fine <= 13 else changes["b"]
        if counter.size == 0:
            raise SimulationError("no change of the selected counter was logged")
        worst = min(worst, np.min(np.abs(counter - capture)))
    return worst


if __name__ == "__main__":
    main(bench)
