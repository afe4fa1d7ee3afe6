"""Injection lock range of the ring with its bias held"""
import numpy as np

from spicerun import SimulationError, crossings, deck, main, read_wrdata, report, run

PERIOD = 4e-9
STOP = 48e-9
WINDOW = 32e-9
CYCLES = 2
GUESS = {"tt": (0.78, 0.84), "ss": (0.88, 0.94), "ff": (0.74, 0.80)}
OFFSETS = {"minus3": -0.03, "plus3": 0.03}
REF_CYCLES = 40
TAIL_CYCLES = 16
LIMIT_PS = 5.0
PHASE_LIMIT_PS = 1000.0


def body(env):
    vdd = env["vdd"]
    lines = [
        ".param vc=0.8 refamp=0 refper=4n replica=%g" % vdd,
        "vdd vdd 0 %g" % vdd,
        "ven en 0 %g" % vdd,
        "vrun run 0 pwl 0 0 1.3n 0 1.4n %g" % vdd,
        "vrunr runr 0 pwl 0 0 1.3n 0 1.4n {replica}",
        "vref refsrc 0 pulse 0 {refamp} 1n 100p 100p {refper/2-1e-10} {refper}",
        "rref refsrc ref 50",
        "vc vctrl 0 {vc}",
        "xbias vctrl en pb nb vdd 0 ramtof_bias",
        "xmain ref run pb nb %s ck0m ck8m vdd 0 ramtof_ilo" % " ".join("m%d" % k for k in range(16)),
        "xreplica 0 runr pb nb %s ck0r ck8r vdd 0 ramtof_ilo" % " ".join("r%d" % k for k in range(16)),
        "cck0m ck0m 0 10f",
        "cck8m ck8m 0 10f",
        "cck0r ck0r 0 10f",
        "cck8r ck8r 0 10f",
    ]
    for k in range(16):
        other = (k + 8) % 16
        lines.append("xsm%d m%d m%d vdd 0 ramtof_sampler_dummy" % (k, k, other))
        lines.append("xsr%d r%d r%d vdd 0 ramtof_sampler_dummy" % (k, k, other))
    return "\n".join(lines)


def control(env):
    half = env["vdd"] / 2
    first, second = GUESS[env["process"]]
    lines = [".save v(ref) v(r0) v(m0) v(m8)", ".control", "set v0 = %g" % first, "set v1 = %g" % second]

    # find the replica bias for 250 MHz, as in the fine bench
    for k in range(3):
        lines += [
            "alterparam vc = $v%d" % k,
            "reset",
            "tran 20p %gn" % (STOP * 1e9),
            "meas tran ta when v(r0)=%g rise=1 td=%gn" % (half, WINDOW * 1e9),
            "meas tran tb when v(r0)=%g rise=%d td=%gn" % (half, CYCLES + 1, WINDOW * 1e9),
            "let replica = (tb - ta) / %d" % CYCLES,
            'set p%d = "$&replica"' % k,
            'echo "search vctrl $v%d replica_s $p%d"' % (k, k),
        ]
        if k >= 1:
            lines += ["let next = $v%d - ($p%d - %g) * ($v%d - $v%d) / ($p%d - $p%d)"
                      % (k, k, PERIOD, k, k - 1, k, k - 1),
                      'set v%d = "$&next"' % (k + 1)]
    lines += ['echo "vctrl_v = $v3"', "alterparam vc = $v3", "alterparam replica = 0",
              "alterparam refamp = %g" % env["vdd"]]

    # move REF with the bias held; the replica stays stopped to save time
    for name, offset in OFFSETS.items():
        period = PERIOD / (1 + offset)
        lines += [
            "alterparam refper = %g" % period,
            "reset",
            "tran 20p %gn" % (REF_CYCLES * period * 1e9 + 1.5),
            "wrdata %s.txt v(ref) v(m0)-v(m8)" % name,
        ]
    lines.append(".endc")
    return "\n".join(lines)


def drift(env, name, offset):
    """Spread and mean of the PH0 delay from REF over the last cycles, in ps."""
    waves = read_wrdata(env["dir"] / (name + ".txt"), ["ref", "ph"])
    period = PERIOD / (1 + offset)
    refs = crossings(waves["time"], waves["ref"], env["vdd"] / 2)
    phase = crossings(waves["time"], waves["ph"], 0.0)
    if len(refs) < REF_CYCLES - 1 or len(phase) < TAIL_CYCLES:
        raise SimulationError("%s: REF or PH0 crossings missing" % name)
    delays = []
    for ref in refs[-TAIL_CYCLES - 1:-1]:
        after = phase[(phase > ref) & (phase <= ref + period)]
        # a cycle with no crossing or two is a slip
        delays.append(after[0] - ref if len(after) == 1 else np.nan)
    delays = np.array(delays)
    if np.isnan(delays).any():
        return period * 1e12, np.nan

    # Wrap the mean delay into half a period either side of REF
    mean = delays.mean()
    mean = mean - period if mean > period / 2 else mean
    return (delays.max() - delays.min()) * 1e12, mean * 1e12


def bench(env):
    figures = run(env, "lockrange", deck(env, "* ring lock range", body(env) + "\n" + control(env)))
    if "vctrl_v" not in figures:
        raise SimulationError("replica search gave no bias")
    results = {name: drift(env, name, offset) for name, offset in OFFSETS.items()}
    report("vctrl_v", figures["vctrl_v"], "%.4f")
    for name, (spread, phase) in results.items():
        report("lock_drift_ps_" + name, spread, "%.2f")
        if not np.isnan(phase):
            report("lock_phase_ps_" + name, phase, "%.1f")

    # Count a lock on the wrong crossing, half a period away from REF, as a failure
    held = all(spread < LIMIT_PS and abs(phase) < PHASE_LIMIT_PS for spread, phase in results.values())
    report("lock_range_ok", int(held), "%d")


if __name__ == "__main__":
    main(bench)
