"""Whole-macro conversion bench"""
import sys

import numpy as np

from macro_netlist import (LSB_NS, REF_PERIOD_NS, compile_logic, lock_phase_ok, logic_shell,
                           macro_core, read_events)
from replica import MAX_STEP, locked_vctrl, filter_ic
from spicerun import ROOT, SimulationError, crossings, deck, main, read_wrdata, report, run

sys.path.insert(0, str(ROOT / "model"))
import ramtof_model as model  # noqa: E402

PD_RELEASE_NS = 6.0
STOPS = 64
FIRST_STOP_NS = 20.3
STOP_STEP_NS = 4 * REF_PERIOD_NS + LSB_NS / 2
STOP_WIDTH_NS = 4.0
# ARM rises two REF cycles after READY
AFTER_READY_NS = 12.0
READY_BY_NS = 700.0
STATE_CONVERT = 4


def stop_source(env):
    """STOP every 16.125 ns from the start through 50 ohm, so successive stops step half an LSB
    against REF; stops before READY must be ignored by the macro."""
    return "\n".join([
        "vstop stop_src vss pulse(0 %.4f %.4fn 100p 100p %.4fn %.4fn)"
        % (env["vdd"], FIRST_STOP_NS - 0.05, STOP_WIDTH_NS - 0.1, STOP_STEP_NS),
        "rstop stop_src stop 50",
    ])


def done_shell(env):
    """DONE from the logic's top once the sweep's codes are out, to end the run there."""
    return "\n".join([
        ".model done_drive dac_bridge(out_low=0 out_high=%.4f out_undef=0 input_load=1e-15 t_rise=100e-12 t_fall=100e-12)" % env["vdd"],
        "abridge_done [d_done] [done] done_drive",
        "rdone done vss 1meg",
    ])


def bench(env):
    vctrl = locked_vctrl(env)
    vvp, delays = compile_logic(env, top="macro_cosim", sources=("macro_cosim.sv",),
                             parameters=[("macro_cosim.CODES", STOPS + 1)])
    half = env["vdd"] / 2
    longest_ns = READY_BY_NS + (STOPS + 2) * STOP_STEP_NS

    # End the run at DONE, so a corner with an early READY simulates no idle time
    body = "\n".join([
        macro_core(env, PD_RELEASE_NS, None),
        stop_source(env),
        logic_shell(env, vvp, extra_out=("d_done",)),
        done_shell(env),
        filter_ic(vctrl),
        ".tran 20p %.1fn 0 %s" % (longest_ns, MAX_STEP),
        ".control",
        "set num_threads=1",
        "save v(ref) v(stop) v(done) v(ready_mon) v(vctrl) v(ck0) v(ckr) v(sckl) v(lock) v(xana.ph0) v(xana.ph8) v(xana.xmain.inj) i(vdd)",
        # Give up at READY_BY_NS when READY has not risen, since no sweep can follow
        "stop when time > %.4g" % (READY_BY_NS * 1e-9),
        "run",
        "let ready_level = v(ready_mon)[length(time) - 1]",
        "if ready_level > %.4f" % half,
        "delete all",
        "stop when v(done) > %.4f" % half,
        "resume",
        "end",
        "let sim_end_ns = time[length(time) - 1] * 1e9",
        'echo "sim_end_ns = $&sim_end_ns"',
        "wrdata stops.txt v(stop)",
        "wrdata supply.txt i(vdd)",
        "wrdata lockphase.txt v(xana.ph0)-v(xana.ph8) v(xana.xmain.inj)",
        ".endc",
    ])
    figures = run(env, "macro", deck(env, "* ramtof whole macro", body, parents=["ramtof_loop", "ramtof_analog"]))
    events = read_events(env["dir"] / "ctrl_events.txt")
    stops = applied_stops(env["dir"] / "stops.txt", half, ready_ns(events))
    evaluate(env, events, stops, delays)
    report("macro_supply_uw", supply_uw(env["dir"] / "supply.txt", stops, env["vdd"]), "%.1f")
    report("lock_phase_ok", lock_phase_ok(env["dir"] / "lockphase.txt", env["vdd"]), "%d")
    report("sim_end_ns", figures.get("sim_end_ns", float("nan")), "%.1f")
    report("sim_wall_s", figures["_wall_s"], "%.1f")


def ready_ns(events):
    convert = [e[0] for e in events["state"] if e[1] == STATE_CONVERT]
    if not convert:
        raise SimulationError("READY did not rise by %.0f ns, where the run gives up" % READY_BY_NS)
    return convert[0]


def nominal_stops(ready_ns):
    """A sweep of stops like the bench's, starting shortly after READY, as 50% crossings in ns."""
    return [ready_ns + AFTER_READY_NS + 0.3 + k * STOP_STEP_NS for k in range(STOPS)]


def applied_stops(path, level, ready):
    """The first 64 rising STOP crossings at the macro pin after READY, in ns."""
    waves = read_wrdata(path, ["stop"])
    edges = crossings(waves["time"], waves["stop"], level) * 1e9
    edges = edges[edges > ready + AFTER_READY_NS][:STOPS]
    if len(edges) != STOPS:
        raise SimulationError("%d of %d stops after READY; the run ended early" % (len(edges), STOPS))
    return list(edges)


def supply_uw(path, stops, vdd):
    """Mean supply power over the sweep."""
    waves = read_wrdata(path, ["current"])
    inside = (waves["time"] >= stops[0] * 1e-9) & (waves["time"] <= stops[-1] * 1e-9)
    if inside.sum() < 2:
        raise SimulationError("supply current not recorded over the sweep")
    time_s, current = waves["time"][inside], waves["current"][inside]
    return -np.trapezoid(current, time_s) / (time_s[-1] - time_s[0]) * vdd * 1e6


def evaluate(env, events, stops, delays):
    """Compare codes with the true intervals from the epoch."""
    figures = conversion_figures(events, stops)
    figures["ck0_logic_delay_ps"] = delays["ck0"]
    figures["ck8_logic_delay_ps"] = delays["ck8"]
    for name in ("epoch_ns", "lost_stops", "missing_codes", "offset_lsb", "error_lsb",
                 "capture_margin_ns", "ck0_logic_delay_ps", "ck8_logic_delay_ps"):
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
    """Smallest time between a capture, at the end of the stop pulse, and a change of the counter
    that its fine code selects."""
    changes = {"a": np.array([e[0] for e in events["count_a"]]), "b": np.array([e[0] for e in events["count_b"]])}
    ends = np.array([e[0] for e in events["capture"]])
    worst = np.inf
    for _, _, start, _, _, fine in matched:
        later = ends[ends > start]
        if later.size == 0:
            raise SimulationError("the stop pulse at %.3f ns has no logged end" % start)
        counter = changes["b"] if model.USES_B[fine] else changes["a"]
        if counter.size == 0:
            raise SimulationError("no change of the selected counter was logged")
        worst = min(worst, np.min(np.abs(counter - later[0])))
    return worst


if __name__ == "__main__":
    main(bench)
