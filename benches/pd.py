"""Power-down current with the reference stopped"""
import routed
from macro_netlist import compile_logic, logic_shell, PHASE_PORTS
from replica import filter_ic
from spicerun import SimulationError, deck, main, report, run

SETTLE_NS = 300.0
WINDOW_NS = 100.0
LEVELS = ["REF", "CK0", "CK8", "CKR", "SCKL", "PD", "LOCK"] + ["SQ%d" % k for k in range(16)]


def bench(env):
    leakage = routed.leakage(env["corner"])
    inputs = routed.load()["power_down"]["inputs"]
    vvp, _ = compile_logic(env)
    vdd = env["vdd"]

    # Hold PD high from a clean rising edge, so the logic's asynchronous clear fires
    body = "\n".join([
        "vdd vdd vss {vdd}",
        "vss vss 0 0",
        "vref ref_src vss 0",
        "rref ref_src ref 50",
        "cwire_ref ref vss 20f",
        "vstop stop_src vss 0",
        "rstop stop_src stop 50",
        "cwire_stop stop vss 10f",
        "vpd pd_src vss pwl(0 0 0.2n 0 0.3n {vdd})",
        "rpd pd_src pd 50",
        "xana ref stop en run runm track fast arm ck0 ck8 ckr sckl lock %s vctrl vdd vss ramtof_analog" % PHASE_PORTS.lower(),
        logic_shell(env, vvp),
        filter_ic(vdd / 2),
        ".tran 0.1n %.0fn" % (SETTLE_NS + WINDOW_NS),
        ".control",
        "set num_threads=1",
        "save i(vdd) v(vctrl) v(en) v(run) v(track) %s" % " ".join("v(%s_b)" % name.lower() for name in LEVELS),
        "run",
        "meas tran supply avg i(vdd) from=%.0fn to=%.0fn" % (SETTLE_NS, SETTLE_NS + WINDOW_NS),
        "meas tran en_level avg v(en) from=%.0fn to=%.0fn" % (SETTLE_NS, SETTLE_NS + WINDOW_NS),
        "meas tran run_level avg v(run) from=%.0fn to=%.0fn" % (SETTLE_NS, SETTLE_NS + WINDOW_NS),
        "let analog_ua = -supply * 1e6",
        'echo "analog_ua = $&analog_ua"',
        'echo "en_level_v = $&en_level"',
        'echo "run_level_v = $&run_level"',
    ] + level_lines() + [
        ".endc",
    ])
    figures = run(env, "pd", deck(env, "* ramtof power-down", body, parents=["ramtof_loop", "ramtof_analog"]))
    for key in ("analog_ua", "en_level_v", "run_level_v"):
        if key not in figures:
            raise SimulationError("power-down run printed no %s" % key)
    if figures["en_level_v"] > 0.1 * vdd or figures["run_level_v"] > 0.1 * vdd:
        raise SimulationError("EN or RUN not low in power-down")

    check_levels(figures, inputs, vdd)

    # Take the routed cells' leakage in the power-down state that the gate-level run found
    logic = leakage["nw"] * 1e-3 / leakage["voltage"]
    report("analog_ua", figures["analog_ua"], "%.4f")
    report("logic_ua", logic, "%.4f")
    report("logic_cells", leakage["cells"], "%d")
    report("logic_flops", leakage["flops"], "%d")
    report("logic_physical_cells", leakage["physical"], "%d")
    report("logic_unknown_state_cells", leakage["unknown_state"], "%d")
    report("current_ua", figures["analog_ua"] + logic, "%.4f")


def level_lines():
    """Measures of the logic's inputs in the window, at their kit buffers' outputs."""
    lines = []
    for name in LEVELS:
        node = name.lower()
        lines += ["meas tran %s_min min v(%s_b) from=%.0fn to=%.0fn" % (node, node, SETTLE_NS, SETTLE_NS + WINDOW_NS),
                  "meas tran %s_max max v(%s_b) from=%.0fn to=%.0fn" % (node, node, SETTLE_NS, SETTLE_NS + WINDOW_NS),
                  'echo "%s_min_v = $&%s_min"' % (node, node), 'echo "%s_max_v = $&%s_max"' % (node, node)]
    return lines


def check_levels(figures, inputs, vdd):
    """Fail when an input that the routed leakage takes as known sits at another level here."""
    for name in LEVELS:
        node = name.lower()
        low, high = figures.get(node + "_min_v"), figures.get(node + "_max_v")
        if low is None or high is None:
            raise SimulationError("power-down run printed no level of %s" % name)
        level = "1" if low > 0.9 * vdd else "0" if high < 0.1 * vdd else "x"
        if not name.startswith("SQ"):
            report("%s_level" % node, {"0": 0, "1": 1, "x": 0.5}[level], "%.1f")
        bus = name.rstrip("0123456789") if name.startswith("SQ") else name
        expected = inputs.get(bus)
        if expected is None:
            raise SimulationError("flow/routed.json gives no power-down level of %s" % bus)
        if expected != "x" and expected != level:
            raise SimulationError("%s sits at %s in power-down, the routed leakage took %s" % (name, level, expected))


if __name__ == "__main__":
    main(bench)
