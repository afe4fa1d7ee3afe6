"""Cold start from a discharged filter"""
from macro_netlist import PHASE_PORTS, compile_logic, lock_phase_ok, logic_shell, read_events
from replica import MAX_STEP, filter_ic
from spicerun import SimulationError, deck, main, report, run

PD_RELEASE_NS = 6.0
# Simulate well past the specification's 3 us, so a slow start still gives its figure
LIMIT_NS = 4500.0
AFTER_READY_NS = 40.0
STATE_CONVERT = 4
PHASES = ["ph%d" % k for k in range(16)]


def netlist(env, vvp):
    """Replica loop with the main ring as its load, the lock detector and the logic."""
    vdd = env["vdd"]
    loads = ["xload%d %s %s vdd vss ramtof_sampler_dummy" % (k, PHASES[k], PHASES[(k + 8) % 16]) for k in range(16)]
    idle = ["vidle_sckl sckl vss 0", "vidle_stop stop vss 0"] + ["vidle_%s %s vss 0" % (q, q) for q in PHASE_PORTS.lower().split()]
    return "\n".join([
        ".options klu",
        "vdd vdd vss {vdd}",
        "vss vss 0 0",
        "vref ref_src vss pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)",
        "rref ref_src ref 50",
        "cwire_ref ref vss 20f",
        "vpd pd_src vss pwl(0 0 0.2n 0 0.3n %.4f %.4fn %.4f %.4fn 0)" % (vdd, PD_RELEASE_NS - 0.05, vdd, PD_RELEASE_NS + 0.05),
        "rpd pd_src pd 50",
        "xloop ref run en track fast pb nb ckr vctrl up dn vdd vss ramtof_loop",
        "cwire_pb pb vss 30f",
        "cwire_nb nb vss 30f",
        "xmain ref runm pb nb %s ck0 ck8 vdd vss ramtof_ilo" % " ".join(PHASES),
        "cwire_ck0 ck0 vss 10f",
        "cwire_ck8 ck8 vss 10f",
        "cwire_ckr ckr vss 15f",
        "* sampler inputs on the main ring",
    ] + loads + [
        "xlock ref up dn pb nb run lock vdd vss ramtof_lockdet",
        "cwire_lock lock vss 5f",
        "* stop path idle",
    ] + idle + [logic_shell(env, vvp)])


def bench(env):
    vvp, _ = compile_logic(env)
    vdd = env["vdd"]

    # Stop the run shortly after READY, so its length follows the lock time
    body = "\n".join([
        netlist(env, vvp),
        filter_ic(0.0, top=""),
        ".tran 20p %.1fn 0 %s" % (LIMIT_NS, MAX_STEP),
        ".control",
        "set num_threads=1",
        "save v(ref) v(vctrl) v(ph0) v(ph8) v(xmain.inj) v(ready_mon)",
        "stop when v(ready_mon) > %.4f" % (vdd / 2),
        "run",
        "let final = time[length(time) - 1]",
        "if final < %.4g" % ((LIMIT_NS - 1.0) * 1e-9),
        "let limit = final + %.4g" % (AFTER_READY_NS * 1e-9),
        "delete all",
        "stop when time > $&limit",
        "resume",
        "end",
        "let vctrl_end_v = v(vctrl)[length(v(vctrl)) - 1]",
        'echo "vctrl_end_v = $&vctrl_end_v"',
        "wrdata lockphase.txt v(ph0)-v(ph8) v(xmain.inj)",
        ".endc",
    ])
    figures = run(env, "startup", deck(env, "* ramtof cold start", body, parents=["ramtof_loop"]))
    if "vctrl_end_v" in figures:
        report("vctrl_end_v", figures["vctrl_end_v"], "%.4f")
    events = read_events(env["dir"] / "ctrl_events.txt")
    convert = [e[0] for e in events["state"] if e[1] == STATE_CONVERT]
    if not convert:
        raise SimulationError("READY did not rise within the %.0f ns simulated" % LIMIT_NS)
    report("ready_us", (convert[0] - PD_RELEASE_NS) / 1000.0, "%.4f")
    report("lock_phase_ok", lock_phase_ok(env["dir"] / "lockphase.txt", vdd), "%d")


if __name__ == "__main__":
    main(bench)
