"""Cold start from a discharged filter"""
import os

from macro_netlist import REF_PERIOD_NS, check_codes, epoch_ns, lock_phase_ok, ready_run, reference_source
from replica import MAX_STEP, PERIOD_TOLERANCE, TARGET_PERIOD_NS, filter_ic, period_after
from spicerun import SimulationError, deck, main, read_wrdata, report, run

PD_RELEASE_NS = 6.0
# Simulate just past the specification's 3 us and the conversions after READY; a start that
# needs longer fails the row without a figure, which holds CI's time
LIMIT_NS = 3200.0
# Stops run from the earliest READY that a cold start can reach and convert only once READY has
# armed the stop receiver. The run ends once the replica period over 16 cycles and two conversions
# after READY are known.
FIRST_STOP_NS = 400.0
STOP_PERIOD_NS = 24.3125
AFTER_READY_NS = 90.0
MIN_CODES = 2
STATE_CONVERT = 4
# A part-charged start is run outside CI by setting this to the starting VCTRL in volts
START_VARIABLE = "RAMTOF_STARTUP_VCTRL"
# Arm the release cell this long after a REF edge; 1.5 to 2.5 ns is where the main ring, released
# directly, locks in the wrong polarity
ARM_OFFSETS_NS = (0.5, 2.0, 3.5)
ARM_EDGE_NS = 62.0
ARM_RUN_NS = 60.0


def stop_times():
    count = int((LIMIT_NS - FIRST_STOP_NS) / STOP_PERIOD_NS)
    return [FIRST_STOP_NS + k * STOP_PERIOD_NS for k in range(count)]


def cold_start(env, start_v):
    """Whole macro from PD release with the filter at start_v; returns VCTRL at the end, the logic's events and the stops."""
    stops = stop_times()
    vctrl_end, events = ready_run(env, "startup", "* ramtof cold start", start_v, stops, PD_RELEASE_NS, LIMIT_NS,
                                  AFTER_READY_NS)
    return vctrl_end, events, stops


def late_arm(env, vlock, offset_ns):
    """Main ring armed offset_ns after a REF edge, on a locked replica loop; 1 if it locks in the wanted polarity."""
    vdd = env["vdd"]
    name = "arm_%.0fps" % (1000 * offset_ns)
    arm = ARM_EDGE_NS + offset_ns
    release = REF_PERIOD_NS / 2 + 0.3
    phases = " ".join("ph%d" % k for k in range(16))
    loads = ["xload%d ph%d ph%d vdd vss ramtof_sampler_dummy" % (k, k, (k + 8) % 16) for k in range(16)]
    body = "\n".join([
        "vdd vdd vss {vdd}",
        "vss vss 0 0",
        reference_source(vdd),
        "cwire_ref ref vss 20f",
        "ven en_src vss %.4f" % vdd,
        "ren en_src en 50",
        "vrun run_src vss pwl(0 0 %.4fn 0 %.4fn %.4f)" % (release - 0.05, release + 0.05, vdd),
        "rrun run_src run 50",
        "rtrack run track 50",
        "vfast fast vss 0",
        "varm arm_src vss pwl(0 0 %.4fn 0 %.4fn %.4f)" % (arm - 0.05, arm + 0.05, vdd),
        "rarm arm_src arm 50",
        "xloop ref run en track fast pb nb ckr vctrl up dn vdd vss ramtof_loop",
        "cwire_pb pb vss 30f",
        "cwire_nb nb vss 30f",
        "cwire_ckr ckr vss 15f",
        "xrelease ref arm runm vdd vss ramtof_release",
        "xmain ref runm pb nb %s ck0 ck8 vdd vss ramtof_ilo" % phases,
        "cwire_ck0 ck0 vss 10f",
        "cwire_ck8 ck8 vss 10f",
    ] + loads + [
        filter_ic(vlock, top=""),
        ".tran 20p %.1fn 0 %s" % (arm + ARM_RUN_NS, MAX_STEP),
        ".control",
        "set num_threads=1",
        "save v(ph0) v(ph8) v(xmain.inj)",
        "run",
        "wrdata %s.txt v(ph0)-v(ph8) v(xmain.inj)" % name,
        ".endc",
    ])
    run(env, name, deck(env, "* main ring armed late", body, parents=["ramtof_loop"]))
    return lock_phase_ok(env["dir"] / (name + ".txt"), vdd)


def fast_history(events):
    """Print each FAST edge; returns the time FAST last fell, or None."""
    fell = None
    for time_ns, level in events["fast"]:
        print("FAST %s at %.1f ns" % ("rose" if level else "fell", time_ns), flush=True)
        if not level:
            fell = time_ns
    return fell


def bench(env):
    vdd = env["vdd"]
    start_v = float(os.environ.get(START_VARIABLE) or 0.0)
    report("start_vctrl_v", start_v, "%.3f")
    vctrl_end, events, stops = cold_start(env, start_v)
    report("vctrl_end_v", vctrl_end, "%.4f")

    fell = fast_history(events)
    if fell is not None:
        report("fast_fell_us", (fell - PD_RELEASE_NS) / 1000.0, "%.4f")
    convert = [e[0] for e in events["state"] if e[1] == STATE_CONVERT]
    if not convert:
        raise SimulationError("READY did not rise within the %.0f ns simulated" % LIMIT_NS)
    ready = convert[0]
    report("lock_phase_ok", lock_phase_ok(env["dir"] / "lockphase.txt", vdd), "%d")

    # Judge the state at READY: replica period and codes against their intervals
    waves = read_wrdata(env["dir"] / "replica.txt", ["ckr"])
    period_ns = 1e9 * period_after(waves["time"], waves["ckr"], vdd, ready * 1e-9)
    error_pct = 100.0 * (period_ns / TARGET_PERIOD_NS - 1.0)
    report("replica_period_ps", 1000.0 * period_ns, "%.2f")
    report("replica_period_error_pct", error_pct, "%.4f")
    codes = [c for c in events["code"] if c[0] > ready]
    _, wrong = check_codes(codes, [e[0] for e in events["stop"]], stops, epoch_ns(ready))
    report("codes_after_ready", len(codes), "%d")
    report("wrong_codes", wrong, "%d")

    # Arm the main ring at the worst times on a locked loop
    arm_ok = min(late_arm(env, vctrl_end, offset) for offset in ARM_OFFSETS_NS)
    report("late_arm_lock_phase_ok", arm_ok, "%d")

    failures = []
    if abs(error_pct) > 100.0 * PERIOD_TOLERANCE:
        failures.append("replica period %.2f ps at READY" % (1000.0 * period_ns))
    if len(codes) < MIN_CODES:
        failures.append("%d codes after READY, %d needed" % (len(codes), MIN_CODES))
    if wrong:
        failures.append("%d codes outside the window" % wrong)
    if failures:
        raise SimulationError("READY at %.1f ns does not stand: %s" % (ready, "; ".join(failures)))
    report("ready_us", (ready - PD_RELEASE_NS) / 1000.0, "%.4f")


if __name__ == "__main__":
    main(bench)
