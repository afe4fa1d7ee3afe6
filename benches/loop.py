"""Replica loop phase margin from block runs"""
import numpy as np

from loopmath import mismatch_pct, open_loop_gain, phase_margin, worst_margin
from replica import locked_vctrl, replica_period_ns
from spicerun import SimulationError, deck, main, read_wrdata, report, run

REF_PERIOD_S = 4e-9
KVCO_STEP_V = 0.02
AC_SWEEP = ".ac dec 40 10k 3g"
# Measure the ring gain with the timestep capped at 20 ps, so the period is within about 0.1%
KVCO_MAX_STEP = "20p"


def wave_file(env, name):
    return env["dir"] / (name + ".dat")


def filter_impedance(env, vlock, fast, node):
    """Transimpedance to VCTRL from a current into node (cpout or vctrl), hold switch closed."""
    name = "filter_ac_%s_%s" % ("fast" if fast else "slow", node)
    body = "\n".join([
        "vdd vdd vss {vdd}",
        "vss vss 0 0",
        "vtrack track vss {vdd}",
        "vfast fast vss %s" % ("{vdd}" if fast else "0"),
        "ipump vss %s dc 0 ac 1" % node,
        "xfilter cpout track fast vctrl vdd vss ramtof_filter",
        # Give VCTRL a DC level without loading the filter in band
        "vlock lock vss %.5f" % vlock,
        "rlock lock vctrl 1e12",
        AC_SWEEP,
        ".control",
        "set num_threads=1",
        "run",
        "let zr = real(v(vctrl))",
        "let zi = imag(v(vctrl))",
        "wrdata %s zr zi" % wave_file(env, name),
        ".endc",
    ])
    run(env, name, deck(env, "* filter impedance", body))
    data = read_wrdata(wave_file(env, name), ["zr", "zi"])
    return data["time"], data["zr"] + 1j * data["zi"]


def bias_transfer(env, vlock):
    """VCTRL to the starve lines of both rings, normalised to DC."""
    phases = lambda tag: " ".join("%s%d" % (tag, k) for k in range(16))
    body = "\n".join([
        "vdd vdd vss {vdd}",
        "vss vss 0 0",
        "ven en vss {vdd}",
        "vrun run vss {vdd}",
        "vctrl vctrl vss dc %.5f ac 1" % vlock,
        "xbias vctrl en pb nb vdd vss ramtof_bias",
        "xmain vss run pb nb %s ck0 ck8 vdd vss ramtof_ilo" % phases("m"),
        "xreplica vss run pb nb %s ckr ckr8 vdd vss ramtof_ilo" % phases("r"),
        AC_SWEEP,
        ".control",
        "set num_threads=1",
        "run",
        "let pr = real(v(pb))",
        "let pim = imag(v(pb))",
        "let nr = real(v(nb))",
        "let nim = imag(v(nb))",
        "wrdata %s pr pim nr nim" % wave_file(env, "bias_ac"),
        ".endc",
    ])
    run(env, "bias_ac", deck(env, "* bias line transfer", body))
    data = read_wrdata(wave_file(env, "bias_ac"), ["pr", "pim", "nr", "nim"])
    pb = data["pr"] + 1j * data["pim"]
    nb = data["nr"] + 1j * data["nim"]
    if abs(pb[0]) < 1e-3 or abs(nb[0]) < 1e-3:
        raise SimulationError("bias lines do not follow VCTRL at DC")

    # Weight both lines equally, each normalised to its own DC gain
    return data["time"], 0.5 * (pb / pb[0] + nb / nb[0])


def pump_current(env, vlock, fast):
    """Up and down currents of the main and boost outputs into sources at the lock voltage."""
    name = "pump_fast" if fast else "pump"
    body = "\n".join([
        "vdd vdd vss {vdd}",
        "vss vss 0 0",
        "vrun run vss pwl(0 0 2n 0 2.1n {vdd})",
        "vfast fast vss %s" % ("{vdd}" if fast else "0"),
        "vup up vss pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)",
        "vdn dn vss pwl(0 0 450n 0 450.1n {vdd} 550n {vdd} 550.1n 0)",
        "vout out vss %.5f" % vlock,
        "vboost boost vss %.5f" % vlock,
        "xcp up dn run fast out boost vdd vss ramtof_cp",
        ".tran 0.5n 560n",
        ".control",
        "set num_threads=1",
        "save i(vout) i(vboost) i(vdd)",
        "run",
        "meas tran up avg i(vout) from=350n to=400n",
        "meas tran down avg i(vout) from=500n to=550n",
        "meas tran boost_up avg i(vboost) from=350n to=400n",
        "meas tran boost_down avg i(vboost) from=500n to=550n",
        "meas tran idle avg i(vdd) from=200n to=290n",
        "let up_ua = up * 1e6",
        "let down_ua = -down * 1e6",
        "let boost_up_ua = boost_up * 1e6",
        "let boost_down_ua = -boost_down * 1e6",
        "let idle_ua = -idle * 1e6",
        'echo "up_ua = $&up_ua"',
        'echo "down_ua = $&down_ua"',
        'echo "boost_up_ua = $&boost_up_ua"',
        'echo "boost_down_ua = $&boost_down_ua"',
        'echo "idle_ua = $&idle_ua"',
        ".endc",
    ])
    figures = run(env, name, deck(env, "* pump current", body))
    for key in ("up_ua", "down_ua", "boost_up_ua", "boost_down_ua", "idle_ua"):
        if key not in figures:
            raise SimulationError("pump run printed no %s" % key)
    return figures


def detector_delay(env):
    """REF rising edge to the end of the UP pulse with both inputs in phase."""
    half = env["vdd"] / 2
    body = "\n".join([
        "vdd vdd vss {vdd}",
        "vss vss 0 0",
        "vrun run vss pwl(0 0 2n 0 2.1n {vdd})",
        "vref ref_src vss pulse(0 {vdd} 6n 100p 100p 1.9n 4n)",
        "vfb fb_src vss pulse(0 {vdd} 6n 100p 100p 1.9n 4n)",
        "rref ref_src ref 50",
        "rfb fb_src fb 50",
        "cwire_ref ref vss 10f",
        "cwire_fb fb vss 10f",
        # Feed the detector alone, so its power excludes the pump settling after RUN
        "vdd_pfd vdd_pfd vss {vdd}",
        "xpfd ref fb run up dn vdd_pfd vss ramtof_pfd",
        "xcp up dn run vss out boost vdd vss ramtof_cp",
        "vboost boost vss {vdd/2}",
        "vout out vss {vdd/2}",
        ".tran 5p 24n",
        ".control",
        "set num_threads=1",
        "save v(ref) v(up) v(dn) i(vdd_pfd)",
        "run",
        "meas tran edge when v(ref)=%.4f rise=1 td=17n" % half,
        "meas tran up_end when v(up)=%.4f fall=1 td=17n" % half,
        "meas tran up_start when v(up)=%.4f rise=1 td=17n" % half,
        "meas tran supply avg i(vdd_pfd) from=10n to=22n",
        "let reset_ps = (up_end - edge) * 1e12",
        "let width_ps = (up_end - up_start) * 1e12",
        "let power_uw = -supply * %.3f * 1e6" % env["vdd"],
        'echo "reset_ps = $&reset_ps"',
        'echo "width_ps = $&width_ps"',
        'echo "power_uw = $&power_uw"',
        ".endc",
    ])
    figures = run(env, "detector", deck(env, "* detector delay", body))
    for key in ("reset_ps", "width_ps", "power_uw"):
        if key not in figures:
            raise SimulationError("detector run printed no %s" % key)
    if not 0 < figures["reset_ps"] < 2000:
        raise SimulationError("detector reset path of %.0f ps is out of range" % figures["reset_ps"])
    return figures


def gear_margin(freq, gain, bias_pole):
    """Phase margin, crossover and bias-pole ratio of one gear."""
    try:
        margin, crossover = phase_margin(freq, gain)
    except ValueError as error:
        raise SimulationError("loop gain: %s" % error)
    return margin, crossover, bias_pole / crossover


def bench(env):
    # Find the lock voltage and the ring gain around it
    vlock = locked_vctrl(env, max_step=KVCO_MAX_STEP)
    slow = replica_period_ns(env, vlock - KVCO_STEP_V, "kvco_low", KVCO_MAX_STEP)
    fast = replica_period_ns(env, vlock + KVCO_STEP_V, "kvco_high", KVCO_MAX_STEP)
    kvco = (1 / fast - 1 / slow) * 1e9 / (2 * KVCO_STEP_V)
    if kvco <= 0:
        raise SimulationError("replica frequency falls with VCTRL")

    # Measure the blocks at the lock voltage
    pump = pump_current(env, vlock, fast=False)
    boost = pump_current(env, vlock, fast=True)
    detector = detector_delay(env)
    delay = REF_PERIOD_S / 2 + detector["reset_ps"] * 1e-12
    bias_freq, h = bias_transfer(env, vlock)
    below = np.nonzero(np.abs(h) < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise SimulationError("bias line transfer has no pole in the sweep")
    bias_pole = bias_freq[below[0]]

    # Compose each gear; the boost units drive VCTRL directly, past the hold switch
    gears = {}
    for name, gear_fast in (("slow", False), ("fast", True)):
        freq, z_main = filter_impedance(env, vlock, gear_fast, "cpout")
        if len(bias_freq) != len(freq) or np.any(np.abs(bias_freq / freq - 1) > 1e-6):
            raise SimulationError("filter and bias sweeps do not share frequencies")
        figures = boost if gear_fast else pump
        transimpedance = 0.5 * (figures["up_ua"] + figures["down_ua"]) * 1e-6 * z_main
        if gear_fast:
            _, z_boost = filter_impedance(env, vlock, gear_fast, "vctrl")
            transimpedance = transimpedance + 0.5 * (figures["boost_up_ua"] + figures["boost_down_ua"]) * 1e-6 * z_boost
        gain = open_loop_gain(freq, 1.0, transimpedance, h, kvco, delay)
        gears[name] = gear_margin(freq, gain, bias_pole)
    try:
        worst = worst_margin([g[0] for g in gears.values()])
        mismatch = mismatch_pct(pump["up_ua"], pump["down_ua"])
        boost_mismatch = mismatch_pct(boost["boost_up_ua"], boost["boost_down_ua"])
    except ValueError as error:
        raise SimulationError(str(error))

    for name, (margin, crossover, ratio) in gears.items():
        report("phase_margin_%s_deg" % name, margin, "%.2f")
        report("crossover_%s_mhz" % name, crossover / 1e6, "%.3f")
        report("bias_pole_ratio_%s" % name, ratio, "%.2f")
    report("phase_margin_deg", worst, "%.2f")
    report("bias_pole_ratio", min(g[2] for g in gears.values()), "%.2f")
    report("kvco_mhz_per_v", kvco / 1e6, "%.1f")
    report("icp_up_ua", pump["up_ua"], "%.3f")
    report("icp_down_ua", pump["down_ua"], "%.3f")
    report("pump_mismatch_pct", mismatch, "%.2f")
    report("boost_up_ua", boost["boost_up_ua"], "%.2f")
    report("boost_down_ua", boost["boost_down_ua"], "%.2f")
    report("boost_mismatch_pct", boost_mismatch, "%.2f")
    report("vctrl_lock_v", vlock, "%.4f")
    report("bias_pole_mhz", bias_pole / 1e6, "%.2f")
    report("pfd_reset_ps", detector["reset_ps"], "%.0f")
    report("pfd_power_uw", detector["power_uw"], "%.1f")
    report("pump_power_uw", pump["idle_ua"] * env["vdd"], "%.1f")


if __name__ == "__main__":
    main(bench)
