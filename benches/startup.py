"""Cold start from a discharged filter"""
from macro_netlist import compile_logic, lock_phase_ok, logic_shell, macro_core, read_events
from replica import MAX_STEP, filter_ic
from spicerun import SimulationError, deck, main, report, run

PD_RELEASE_NS = 6.0
LIMIT_NS = 3500.0
STOP_PERIOD_NS = 50.0125
STATE_CONVERT = 4


def bench(env):
    vvp, _ = compile_logic(env)
    vdd = env["vdd"]
    stops = [200.0 + STOP_PERIOD_NS * k for k in range(int((LIMIT_NS - 200.0) / STOP_PERIOD_NS))]

    # Stop the run at the first valid code after READY, so its length follows the lock time
    body = "\n".join([
        macro_core(env, PD_RELEASE_NS, stops, stop_width_ns=4.0),
        logic_shell(env, vvp),
        filter_ic(0.0),
        ".tran 20p %.1fn 0 %s" % (LIMIT_NS, MAX_STEP),
        ".control",
        "set num_threads=1",
        "save v(ref) v(vctrl) v(xana.ph0) v(xana.ph8) v(xana.xmain.inj) v(ready_mon) v(valid_mon)",
        "stop when v(valid_mon) > %.4f" % (vdd / 2),
        "run",
        "wrdata lockphase.txt v(xana.ph0)-v(xana.ph8) v(xana.xmain.inj)",
        ".endc",
    ])
    run(env, "startup", deck(env, "* ramtof cold start", body, parents=["ramtof_loop", "ramtof_analog"]))
    events = read_events(env["dir"] / "ctrl_events.txt")
    convert = [e[0] for e in events["state"] if e[1] == STATE_CONVERT]
    if not convert:
        raise SimulationError("READY did not rise within %.0f ns" % LIMIT_NS)
    report("ready_us", (convert[0] - PD_RELEASE_NS) / 1000.0, "%.4f")
    if not events["code"]:
        raise SimulationError("no code after READY")
    report("first_code", events["code"][0][1], "%d")
    report("first_fine", events["code"][0][2], "%d")
    report("lock_phase_ok", lock_phase_ok(env["dir"] / "lockphase.txt", env["vdd"]), "%d")


if __name__ == "__main__":
    main(bench)
