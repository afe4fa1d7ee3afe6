"""Sensitivity of the ring period and PH0 skew to device thresholds"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import finephase
from spicerun import ROOT, SimulationError, corner, deck, run

SHIFT = 5e-3
STOP = 72e-9
CYCLES = 4
PERIOD = finephase.PERIOD

# device groups of the ring stage: devices, kind, and how many of each a ring holds
STAGE_GROUPS = {
    "starve_p": (["XM1", "XM2"], "pfet", 16),
    "starve_n": (["XM3", "XM4"], "nfet", 16),
    "inverter_p": (["XM5", "XM7"], "pfet", 16),
    "inverter_n": (["XM6", "XM8"], "nfet", 16),
    "latch_p": (["XM9", "XM11"], "pfet", 16),
    "latch_n": (["XM10", "XM12"], "nfet", 16),
    "injector": (["XM13"], "nfet", 1),
}
PULSE_DEVICES = ["XM1", "XM2", "XM3", "XM4", "XM6", "XM7", "XM9", "XM10", "XM11", "XM12", "XM13"]
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+W=(\S+)\s+L=(\S+)", re.I)


def mismatch_sigma(model, width, length):
    """Threshold sigma of one device from the kit's mismatch expressions (combined models)."""
    if model.startswith("sky130_fd_pr__nfet_01v8_lvt"):
        return 5.456e-3 * (0.020 * 8 / length + 0.980) * (0.017 * 7 / width + 0.983) * (0.0007 * 56 / (width * length) + 0.9993) / np.sqrt(width * length)
    if model.startswith("sky130_fd_pr__nfet_01v8"):
        return 3.356e-3 * (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999) / np.sqrt(width * length)
    if model.startswith("sky130_fd_pr__pfet_01v8_hvt"):
        return 5.5e-3 / np.sqrt(width * length)
    if model.startswith("sky130_fd_pr__pfet_01v8"):
        return 5.856e-3 / np.sqrt(width * length)
    raise SimulationError("no mismatch figure for %s" % model)


def shifted_cell(text, name, new_name, devices):
    """Copy of a cell whose listed devices take their gate through a source of the named parameter."""
    out, sizes = [], {}
    for line in text.splitlines():
        line = re.sub(r"^(\.subckt\s+)%s\b" % name, r"\g<1>%s" % new_name, line, flags=re.I)
        line = re.sub(r"\b(ramtof_ring_stage|ramtof_pulse_gen)\s*$", r"\1_t", line)
        match = DEVICE.match(line)
        if match and match.group(1) in devices:
            device, gate = match.group(1), match.group(3)
            node = "g_" + device.lower()
            parts = line.split()
            parts[2] = node
            out.append(" ".join(parts))
            out.append("V%s %s %s {%s}" % (device, node, gate, devices[device]))
            sizes[device] = (match.group(6), float(match.group(7)), float(match.group(8)))
        else:
            out.append(line)
    return "\n".join(out), sizes


def cells(parameters):
    stage = (ROOT / "cells" / "ramtof_ring_stage.spice").read_text()
    pulse = (ROOT / "cells" / "ramtof_pulse_gen.spice").read_text()
    ilo = (ROOT / "cells" / "ramtof_ilo.spice").read_text()
    stage_map = {d: "d_" + g for g, (devices, _, _) in STAGE_GROUPS.items() for d in devices}
    pulse_map = {d: "d_pg_" + d.lower() for d in PULSE_DEVICES}
    stage_t, stage_sizes = shifted_cell(stage, "ramtof_ring_stage", "ramtof_ring_stage_t", stage_map)
    pulse_t, pulse_sizes = shifted_cell(pulse, "ramtof_pulse_gen", "ramtof_pulse_gen_t", pulse_map)
    ilo_t, _ = shifted_cell(ilo, "ramtof_ilo", "ramtof_ilo_t", {})
    zero = ".param " + " ".join("%s=%g" % (p, parameters.get(p, 0.0)) for p in sorted(set(stage_map.values()) | set(pulse_map.values())))
    return "\n".join([zero, stage_t, pulse_t, ilo_t]), stage_sizes, pulse_sizes


def ring_deck(env, vctrl, locked, parameters):
    vdd = env["vdd"]
    text, _, _ = cells(parameters)
    diff = " ".join("v(m%d)-v(m%d)" % (k, (k + 8) % 16) for k in range(16))
    lines = [
        text,
        "vdd vdd 0 %g" % vdd,
        "ven en 0 %g" % vdd,
        "vtrack track 0 %g" % vdd,
        "vrun run 0 pwl 0 0 1.3n 0 1.4n %g" % vdd,
        "vref refsrc 0 pulse 0 %g 1n 100p 100p 1.9n 4n" % (vdd if locked else 0),
        "rref refsrc ref 50",
        "vcp cpout 0 %.5f" % vctrl,
        "xfilter cpout track 0 vctrl vdd 0 ramtof_filter",
        "xbias vctrl en pb nb vdd 0 ramtof_bias",
        "xmain ref run pb nb %s ck0m ck8m vdd 0 ramtof_ilo_t" % " ".join("m%d" % k for k in range(16)),
        "xreplica 0 run pb nb %s ck0r ck8r vdd 0 ramtof_ilo" % " ".join("r%d" % k for k in range(16)),
        "cck0m ck0m 0 10f",
        "cck8m ck8m 0 10f",
        "cck0r ck0r 0 10f",
        "cck8r ck8r 0 10f",
    ]
    for k in range(16):
        lines.append("xsm%d m%d m%d vdd 0 ramtof_sampler_dummy" % (k, k, (k + 8) % 16))
        lines.append("xsr%d r%d r%d vdd 0 ramtof_sampler_dummy" % (k, k, (k + 8) % 16))
    window = (STOP - (CYCLES + 0.5) * PERIOD) * 1e9
    # start the period count early enough for a ring 15% slow
    early = (STOP - (CYCLES + 1) * 1.15 * PERIOD) * 1e9
    lines += [".save v(ref) v(m0) v(xmain.inj) " + " ".join("v(m%d)" % k for k in range(16)), ".control",
              "tran 20p %gn" % (STOP * 1e9)]
    if locked:
        lines += [
            "meas tran inj_rise when v(xmain.inj)=%g rise=1 td=%gn" % (vdd / 2, window),
            "meas tran inj_fall when v(xmain.inj)=%g fall=1 td=%gn" % (vdd / 2, window),
            "let pulse_ps = 1e12 * (inj_fall - inj_rise)",
            'echo "pulse_ps = $&pulse_ps"',
            "wrdata locked.txt v(ref) " + diff,
        ]
    else:
        lines += [
            "meas tran ta when v(m0)=%g rise=1 td=%gn" % (vdd / 2, early),
            "meas tran tb when v(m0)=%g rise=%d td=%gn" % (vdd / 2, CYCLES + 1, early),
            "let period_ps = 1e12 * (tb - ta) / %d" % CYCLES,
            'echo "period_ps = $&period_ps"',
        ]
    lines.append(".endc")
    return "\n".join(lines)


def measure(env, vctrl, name, locked, parameters):
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    local = dict(env, dir=folder)
    # reuse a finished locked run of the same deck
    text = deck(local, "* fine sensitivity %s" % name, ring_deck(env, vctrl, locked, parameters))
    log = folder / "ring.log"
    if locked and log.exists() and (folder / "ring.sp").read_text() == text and "pulse_ps =" in log.read_text():
        figures = {"pulse_ps": float(log.read_text().split("pulse_ps =")[1].split()[0])}
    else:
        figures = run(local, "ring", text, log=False)
    if not locked:
        return figures["period_ps"]
    time_s, ref, phases = finephase.read_phases(folder / "locked.txt", env["vdd"])
    delays, slopes = finephase.locked_delays(time_s, ref, phases, env["vdd"], STOP - (CYCLES + 1.5) * PERIOD, STOP)
    result = finephase.phase_figures(delays, slopes, np.zeros(16), drift_limit=np.inf)
    return result["skew"][0] * 1e12, figures["pulse_ps"], result["drift"] * 1e12


def main():
    env = corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vctrl = float(sys.argv[1])
    workers = int(sys.argv[2]) if len(sys.argv) > 2 else 2
    _, stage_sizes, pulse_sizes = cells({})
    cases = [("base", {}, None, None)]
    for group, (devices, _, count) in STAGE_GROUPS.items():
        model, width, length = stage_sizes[devices[0]]
        cases.append((group, {"d_" + group: SHIFT}, mismatch_sigma(model, width, length), count))
    for device in PULSE_DEVICES:
        model, width, length = pulse_sizes[device]
        cases.append(("pulse_" + device.lower(), {"d_pg_" + device.lower(): SHIFT}, mismatch_sigma(model, width, length), 1))

    def job(case):
        name, parameters, _, _ = case
        period = measure(env, vctrl, name + "_free", False, parameters) if not name.startswith("pulse_") else None
        skew, pulse, drift = measure(env, vctrl, name + "_locked", True, parameters)
        print("%s done: period %s ps, skew_0 %.3f ps, pulse %.1f ps, drift %.2f ps"
              % (name, period, skew, pulse, drift), flush=True)
        return period, skew, pulse

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(job, cases))
    base_period, base_skew, base_pulse = results[0]
    print("corner %s, VCTRL %.4f V, shift %.0f mV, base period %.2f ps, skew_0 %.2f ps, pulse %.1f ps"
          % (env["corner"], vctrl, SHIFT * 1e3, base_period, base_skew, base_pulse))
    print("| Group | Devices in a ring | Sigma of one device (mV) | Period (ppm/mV) | skew_0 (ps/mV) | pulse (ps/mV) | e sigma (%) | skew_0 sigma (ps) |")
    print("|---|---|---|---|---|---|---|---|")
    for (name, _, sigma, count), (period, skew, pulse) in zip(cases[1:], results[1:]):
        period_ppm = (period - base_period) / base_period * 1e6 / (SHIFT * 1e3) if period is not None else 0.0
        skew_ps = (skew - base_skew) / (SHIFT * 1e3)
        pulse_ps = (pulse - base_pulse) / (SHIFT * 1e3)
        # One device carries 1/count of a group shift; the two rings' draws add, so e takes sqrt(2)
        e_sigma = np.sqrt(2) * abs(period_ppm) * 1e-4 * sigma * 1e3 / np.sqrt(count)
        skew_sigma = abs(skew_ps) * sigma * 1e3 / np.sqrt(count)
        print("| %s | %d | %.2f | %.1f | %.3f | %.2f | %.3f | %.2f |"
              % (name, count, sigma * 1e3, period_ppm, skew_ps, pulse_ps, e_sigma, skew_sigma), flush=True)


if __name__ == "__main__":
    main()
