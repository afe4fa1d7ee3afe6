"""Lock from the held filter voltage"""
from macro_netlist import check_codes, epoch_ns, lock_phase_ok, ready_run
from replica import PERIOD_CYCLES, TARGET_PERIOD_NS, locked_vctrl
from spicerun import SimulationError, crossings, main, read_wrdata, report

PD_RELEASE_NS = 6.0
# READY comes 0.25 to 0.4 us after PD from a locked filter; a loop that has not locked by this
# time fails the row without a figure
LIMIT_NS = 1200.0
FIRST_STOP_NS = 250.0
STOP_PERIOD_NS = 24.3125
AFTER_READY_NS = 90.0
MIN_CODES = 2
STATE_CONVERT = 4


def stop_times():
    count = int((LIMIT_NS - FIRST_STOP_NS) / STOP_PERIOD_NS)
    return [FIRST_STOP_NS + k * STOP_PERIOD_NS for k in range(count)]


def replica_tail(path, vdd):
    """Mean period of the replica's CKR over its last cycles, and how far it falls below VDD/10."""
    waves = read_wrdata(path, ["ckr"])
    time_s, ckr = waves["time"], waves["ckr"]
    edges = crossings(time_s, ckr, vdd / 2, rising=True)
    # Judge the swing over the last 100 ns, where the loop has had time to lock
    tail = time_s > time_s[-1] - 100e-9
    low_v = ckr[tail].min()
    if edges.size < PERIOD_CYCLES + 1:
        return None, low_v
    return (edges[-1] - edges[-1 - PERIOD_CYCLES]) / PERIOD_CYCLES * 1e9, low_v


def bench(env):
    vdd = env["vdd"]
    vlock = locked_vctrl(env)
    stops = stop_times()
    vctrl_end, events = ready_run(env, "lock", "* ramtof lock from the held filter", vlock, stops, PD_RELEASE_NS,
                                  LIMIT_NS, AFTER_READY_NS)
    report("vctrl_start_v", vlock, "%.4f")
    report("vctrl_end_v", vctrl_end, "%.4f")

    # Replica swing and period at the end of the run
    period_ns, low_v = replica_tail(env["dir"] / "replica.txt", vdd)
    report("ckr_low_v", low_v, "%.3f")
    if period_ns is not None:
        report("replica_tail_error_pct", 100.0 * (period_ns / TARGET_PERIOD_NS - 1.0), "%.4f")

    convert = [e[0] for e in events["state"] if e[1] == STATE_CONVERT]
    if not convert:
        raise SimulationError("READY did not rise within the %.0f ns simulated; CKR falls only to %.3f V"
                              % (LIMIT_NS, low_v))
    ready = convert[0]
    report("ready_us", (ready - PD_RELEASE_NS) / 1000.0, "%.4f")

    # Codes after READY, and the main ring's polarity
    codes = [c for c in events["code"] if c[0] > ready]
    _, wrong = check_codes(codes, [e[0] for e in events["stop"]], stops, epoch_ns(ready))
    polarity = lock_phase_ok(env["dir"] / "lockphase.txt", vdd)
    report("codes_after_ready", len(codes), "%d")
    report("wrong_codes", wrong, "%d")
    report("lock_phase_ok", polarity, "%d")
    report("locked", int(len(codes) >= MIN_CODES and wrong == 0 and polarity == 1), "%d")


if __name__ == "__main__":
    main(bench)
