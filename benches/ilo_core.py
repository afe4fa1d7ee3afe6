"""Free-running period of the ILO core at the top of its control range"""
import numpy as np

from spicerun import SimulationError, crossings, deck, main, read_wrdata, report, run

STOP = 56e-9
WINDOW = 16e-9
STEADY = 0.01
# top of the pump's output range
BELOW_VDD = 0.5


def body(env):
    vdd = env["vdd"]
    lines = [
        ".param vc=%g" % (vdd - BELOW_VDD),
        "vdd vdd 0 %g" % vdd,
        "ven en 0 %g" % vdd,
        "vtrack track 0 %g" % vdd,
        "vrun runsrc 0 pwl 0 0 1.3n 0 1.4n %g" % vdd,
        "rrun runsrc run 50",
        # The operating point fails to converge with VCTRL behind 50 ohm as well as RUN.
        "vcp cpout 0 {vc}",
        "xfilter cpout track 0 vctrl vdd 0 ramtof_filter",
        "xbias vctrl en pb nb vdd 0 ramtof_bias",
        "xcore 0 run pb nb %s ck0 ck8 vdd 0 ramtof_ilo" % " ".join("p%d" % k for k in range(16)),
        "cck0 ck0 0 10f",
        "cck8 ck8 0 10f",
        # Pin the phases to the reset state for the operating point only. At ss_1v62_m40 the
        # reset device of stage 1 loses to its pull-down, no DC state holds with RUN low, and
        # every stepping method fails before a slow transient operating point.
        reset_state(vdd),
    ]
    for k in range(16):
        lines.append("xs%d p%d p%d vdd 0 ramtof_sampler_dummy" % (k, k, (k + 8) % 16))
    return "\n".join(lines)


def reset_state(vdd):
    """Initial condition with every OUTN high and every OUTP low, as RUN low asks."""
    return ".ic " + " ".join("v(p%d)=%g" % (k, 0 if k < 8 else vdd) for k in range(16))


def control(env):
    return "\n".join([
        ".save v(p0) v(p8) v(ck0) v(ck8) v(xcore.x) v(xcore.y)",
        ".control",
        "tran 20p %gn" % (STOP * 1e9),
        "wrdata free.txt v(p0)-v(p8)",
        "wrdata pickoff.txt v(ck0) v(ck8) v(xcore.x) v(xcore.y)",
        ".endc",
    ])


def period(path):
    """Mean period over the window, or an error when the ring is not running steadily."""
    waves = read_wrdata(path, ["ph"])
    times = crossings(waves["time"], waves["ph"], 0.0)
    times = times[times > WINDOW]
    if len(times) < 4:
        raise SimulationError("%s: %d PH0 crossings after %g ns, the ring is not running"
                              % (path.name, len(times), WINDOW * 1e9))
    periods = np.diff(times)
    if (periods.max() - periods.min()) > STEADY * periods.mean():
        raise SimulationError("%s: periods %s ns still move" % (path.name, np.round(periods * 1e9, 4)))
    return periods.mean()


def pickoff_swing(path, vdd):
    """Worst shortfall of CK0 and CK8 from either rail over the ring's cycles in the window, in
    percent of VDD, and the highest levels that the latch nodes X and Y reach there."""
    waves = read_wrdata(path, ["ck0", "ck8", "x", "y"])
    time_s = waves["time"]
    edges = crossings(time_s, waves["ck0"], vdd / 2)
    edges = edges[edges > WINDOW]
    if len(edges) < 2:
        # A clock that never crosses half supply falls short for the whole window
        edges = np.array([WINDOW, time_s[-1]])
    shortfall = 0.0
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time_s >= start) & (time_s <= end)
        for name in ("ck0", "ck8"):
            low, high = waves[name][inside].min(), waves[name][inside].max()
            shortfall = max(shortfall, low / vdd, 1 - high / vdd)
    window = time_s > WINDOW
    return 100 * shortfall, waves["x"][window].max(), waves["y"][window].max()


def bench(env):
    run(env, "ilo_core", deck(env, "* ILO core free-running period", body(env) + "\n" + control(env)))
    print("VCTRL %.3f V" % (env["vdd"] - BELOW_VDD))
    shortfall, x_high, y_high = pickoff_swing(env["dir"] / "pickoff.txt", env["vdd"])
    report("x_high_v", x_high, "%.3f")
    report("y_high_v", y_high, "%.3f")
    report("pickoff_shortfall_pct", shortfall, "%.2f")
    report("period_ns", period(env["dir"] / "free.txt") * 1e9, "%.4f")


if __name__ == "__main__":
    main(bench)
