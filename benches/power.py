"""Active power at a 1 MS/s stop rate"""
import numpy as np

import routed
from macro_netlist import compile_logic, logic_shell, macro_core, read_events
from replica import MAX_STEP, filter_ic, locked_vctrl
from spicerun import SimulationError, crossings, deck, main, read_wrdata, report, run

PD_RELEASE_NS = 6.0
# Take the locked window 40 to 100 ns after READY and one stop 104 ns after it
BASE_AFTER_READY_NS = (40.0, 100.0)
STOP_CYCLE = 26
DONE_CYCLE = 40
STOP_WINDOW_NS = (-2.0, 38.0)
READY_BY_NS = 850.0
STOP_RATE_HZ = 1e6
STATE_CONVERT = 4


def analog_power(env):
    """Supply power of the macro in a locked window after READY, plus one stop's charge at the stop rate."""
    vlock = locked_vctrl(env)
    vvp, _ = compile_logic(env, top="power_cosim", sources=("power_cosim.sv",),
                           parameters=[("power_cosim.STOP_CYCLE", STOP_CYCLE), ("power_cosim.DONE_CYCLE", DONE_CYCLE)])
    vdd = env["vdd"]
    body = "\n".join([
        macro_core(env, PD_RELEASE_NS, None),
        logic_shell(env, vvp, extra_out=("d_stop", "d_done")),
        ".model stop_drive dac_bridge(out_low=0 out_high=%.4f out_undef=0 input_load=1e-15 t_rise=100e-12 t_fall=100e-12)" % vdd,
        "abridge_stop [d_stop d_done] [stop_src done] stop_drive",
        "rstop stop_src stop 50",
        "rdone done vss 1meg",
        filter_ic(vlock),
        ".tran 20p %.1fn 0 %s" % (READY_BY_NS + DONE_CYCLE * 4.0, MAX_STEP),
        ".control",
        "set num_threads=1",
        "save i(vdd) v(stop) v(done)",
        "stop when v(done) > %.4f" % (vdd / 2),
        "run",
        "wrdata supply.txt i(vdd) v(stop)",
        ".endc",
    ])
    run(env, "power", deck(env, "* ramtof active power", body, parents=["ramtof_loop", "ramtof_analog"]))
    events = read_events(env["dir"] / "ctrl_events.txt")
    convert = [e[0] for e in events["state"] if e[1] == STATE_CONVERT]
    if not convert:
        raise SimulationError("READY did not rise within the power run")
    if len(events["code"]) != 1:
        raise SimulationError("the power run converted %d stops, expected 1" % len(events["code"]))
    waves = read_wrdata(env["dir"] / "supply.txt", ["current", "stop"])
    base_uw, stop_fc = window_power(waves, convert[0], vdd)
    print("%s: READY at %.1f ns, base %.1f uW, one stop %.1f fC" % (env["corner"], convert[0], base_uw, stop_fc), flush=True)
    return base_uw, stop_fc * 1e-15 * vdd * STOP_RATE_HZ * 1e6


def window_power(waves, ready_ns, vdd):
    """Mean supply power in the locked window after READY, and the extra charge of the one stop in fC."""
    time_s, current = waves["time"], -waves["current"]
    edges = crossings(time_s, waves["stop"], vdd / 2)
    if len(edges) != 1:
        raise SimulationError("%d stops in the power run, expected 1" % len(edges))
    base_from, base_to = [(ready_ns + t) * 1e-9 for t in BASE_AFTER_READY_NS]
    stop_from, stop_to = [edges[0] + t * 1e-9 for t in STOP_WINDOW_NS]
    if not base_to <= stop_from or stop_to > time_s[-1]:
        raise SimulationError("power windows overlap or run past the end")

    def charge(start, end):
        inside = (time_s >= start) & (time_s <= end)
        if inside.sum() < 2:
            raise SimulationError("no samples in a power window")
        return np.trapezoid(current[inside], time_s[inside])

    base_a = charge(base_from, base_to) / (base_to - base_from)
    stop_c = charge(stop_from, stop_to) - base_a * (stop_to - stop_from)
    return base_a * vdd * 1e6, stop_c * 1e15


def bench(env):
    logic_uw = routed.logic_power_uw(env["corner"])
    print("%s: logic %.1f uW from the routed netlist (flow/routed.json)" % (env["corner"], logic_uw), flush=True)
    base_uw, stop_uw = analog_power(env)
    report("analog_locked_mw", base_uw / 1000, "%.4f")
    report("stop_mw", stop_uw / 1000, "%.5f")
    report("logic_mw", logic_uw / 1000, "%.4f")
    report("active_mw", (base_uw + stop_uw + logic_uw) / 1000, "%.4f")


if __name__ == "__main__":
    main(bench)
