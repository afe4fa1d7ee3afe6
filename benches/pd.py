"""Power-down current with the reference stopped"""
from logic_netlist import leakage_ua, synthesize
from macro_netlist import compile_logic, logic_shell, PHASE_PORTS
from replica import filter_ic
from spicerun import SimulationError, deck, main, report, run

SETTLE_NS = 300.0
WINDOW_NS = 100.0


def bench(env):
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
        "save i(vdd) v(vctrl) v(en) v(run) v(track)",
        "run",
        "meas tran supply avg i(vdd) from=%.0fn to=%.0fn" % (SETTLE_NS, SETTLE_NS + WINDOW_NS),
        "meas tran en_level avg v(en) from=%.0fn to=%.0fn" % (SETTLE_NS, SETTLE_NS + WINDOW_NS),
        "meas tran run_level avg v(run) from=%.0fn to=%.0fn" % (SETTLE_NS, SETTLE_NS + WINDOW_NS),
        "let analog_ua = -supply * 1e6",
        'echo "analog_ua = $&analog_ua"',
        'echo "en_level_v = $&en_level"',
        'echo "run_level_v = $&run_level"',
        ".endc",
    ])
    figures = run(env, "pd", deck(env, "* ramtof power-down", body, parents=["ramtof_loop", "ramtof_analog"]))
    for key in ("analog_ua", "en_level_v", "run_level_v"):
        if key not in figures:
            raise SimulationError("power-down run printed no %s" % key)
    if figures["en_level_v"] > 0.1 * vdd or figures["run_level_v"] > 0.1 * vdd:
        raise SimulationError("EN or RUN not low in power-down")

    netlist, liberty = synthesize(env, env["corner"])
    logic, cells, flops = leakage_ua(netlist, liberty, 1.95)
    report("analog_ua", figures["analog_ua"], "%.4f")
    report("logic_ua", logic, "%.4f")
    report("logic_cells", cells, "%d")
    report("logic_flops", flops, "%d")
    report("current_ua", figures["analog_ua"] + logic, "%.4f")


if __name__ == "__main__":
    main(bench)
