"""Whole-macro netlist: analog macro, kit buffers and the logic in d_cosim"""
import subprocess

import numpy as np

import routed
from replica import MAX_STEP, filter_ic
from spicerun import ROOT, SimulationError, crossings, deck, read_wrdata, run

REF_PERIOD_NS = 4.0
LSB_NS = 0.25
LOGIC_IN = ["REF", "CK0", "CK8", "CKR", "SCKL", "PD", "LOCK"] + ["SQ%d" % k for k in range(15, -1, -1)]
LOGIC_OUT = ["EN", "RUN", "RUNM", "TRACK", "FAST", "ARM", "VALID", "READY"] + ["CODE%d" % k for k in range(12, -1, -1)]
ANALOG_DRIVEN = ["EN", "RUN", "RUNM", "TRACK", "FAST", "ARM"]
PHASE_PORTS = " ".join("SQ%d" % k for k in range(16))


def compile_logic(env, ck0_on_fall=False, top="ramtof_ctrl_cosim", sources=(), parameters=()):
    """Compile the RTL for d_cosim with this corner's routed counter delays; a bench may add its own top."""
    delays = routed.counter_delays_ps(env["corner"])
    output = env["dir"] / "ctrl.vvp"
    command = [
        "iverilog", "-g2012", "-o", str(output),
        "-P", "%s.CK0_DELAY_PS=%d" % (top, delays["ck0"]),
        "-P", "%s.CK8_DELAY_PS=%d" % (top, delays["ck8"]),
        "-P", "%s.CK0_ON_FALL=%d" % (top, int(ck0_on_fall)),
        "-s", top,
    ]
    for item in parameters:
        command += ["-P", "%s=%d" % item]
    command += [str(ROOT / "rtl" / "ramtof_ctrl.sv"), str(ROOT / "benches" / "ramtof_ctrl_cosim.sv")]
    command += [str(ROOT / "benches" / name) for name in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed:\n" + result.stderr)
    print("%s: logic compiled, routed CK0 and CK8 delays %d and %d ps against the SCKL pin (SCKL tree %d ps)"
          % (env["corner"], delays["ck0"], delays["ck8"], delays["sckl"]), flush=True)
    return output, delays


def logic_shell(env, vvp, extra_out=()):
    """Kit buffers on both sides of the logic, bridges and the d_cosim instance; extra_out names
    further digital outputs of a bench's own top, after the logic's."""
    vdd = env["vdd"]
    output_ps = routed.output_delay_ps(env["corner"])
    print("%s: logic outputs %d ps after their clock (routed, longest)" % (env["corner"], output_ps), flush=True)
    lines = ["* logic inputs through kit buffers"]
    for name in LOGIC_IN:
        node = name.lower()
        lines.append("xbuf_%s %s vss vss vdd vdd %s_b sky130_fd_sc_hd__buf_1" % (node, node, node))
        lines.append("cin_%s %s_b vss 2f" % (node, node))
    digital_in = " ".join("d_%s" % n.lower() for n in LOGIC_IN)
    analog_in = " ".join("%s_b" % n.lower() for n in LOGIC_IN)
    lines += [
        # Keep a narrow unknown band at the inputs, so a node near half supply cannot flip the logic
        # back and forth inside one timepoint; the wrapper holds the last known level through it.
        ".model logic_in adc_bridge(in_low=%.4f in_high=%.4f rise_delay=1e-12 fall_delay=1e-12)" % (0.45 * vdd, 0.55 * vdd),
        # Drive an unknown output low, which is the macro's power-down state, and not at half supply
        ".model logic_out dac_bridge(out_low=0 out_high=%.4f out_undef=0 input_load=1e-15 t_rise=50e-12 t_fall=50e-12)" % vdd,
        # Delay every output by the longest routed path from REF or SCKL to a logic output at this
        # corner. The delay is the event model's own, because a Verilog delay on an output runs the
        # logic ahead of the analog time and breaks on a rejected timestep.
        '.model logic d_cosim simulation="ivlng" sim_args=["%s"] delay=%.4g' % (vvp, output_ps * 1e-12),
        "abridge_in [%s] [%s] logic_in" % (analog_in, digital_in),
        "alogic [%s] [%s] null logic" % (digital_in, " ".join(["d_%s" % n.lower() for n in LOGIC_OUT] + list(extra_out))),
        "abridge_out [%s] [%s] logic_out" % (
            " ".join("d_%s" % n.lower() for n in ANALOG_DRIVEN),
            " ".join("%s_d" % n.lower() for n in ANALOG_DRIVEN)),
        "* bench monitors of READY and VALID",
        "abridge_monitor [d_ready d_valid] [ready_mon valid_mon] logic_out",
        "* logic outputs through kit buffers",
    ]
    for name in ANALOG_DRIVEN:
        node = name.lower()
        lines.append("xbuf_%s %s_d vss vss vdd vdd %s sky130_fd_sc_hd__buf_2" % (node, node, node))
        lines.append("cout_%s %s vss 10f" % (node, node))
    return "\n".join(lines)


def pwl_pulses(name, node, edges_ns, width_ns, vdd, start_high=False, edge_ps=100):
    """A PWL source with 100 ps edges, through 50 ohm; edges_ns are the 50% crossings of rising edges."""
    points = [(0.0, vdd if start_high else 0.0)]
    half = edge_ps / 2000.0
    widths = width_ns if isinstance(width_ns, (list, tuple)) else [width_ns] * len(edges_ns)
    for t, width in zip(edges_ns, widths):
        points += [(t - half, 0.0), (t + half, vdd), (t + width - half, vdd), (t + width + half, 0.0)]
    text = " ".join("%.4fn %.4f" % p for p in points)
    return "v%s %s_src vss pwl(%s)\nr%s %s_src %s 50" % (name, node, text, name, node, node)


def macro_core(env, pd_release_ns, stops_ns, stop_width_ns=4.0, stop_widths=None, ref_edges_ns=None):
    """Sources, the analog macro and its supply; ref_edges_ns replaces the free-running REF."""
    vdd = env["vdd"]
    half = 0.05
    # Raise PD from low first, so the logic's asynchronous clear sees an edge
    pd_points = "0 0 0.2n 0 0.3n %.4f %.4fn %.4f %.4fn 0" % (vdd, pd_release_ns - half, vdd, pd_release_ns + half)
    # Use KLU, which halves the CPU time of a whole-macro run. With KLU alone the operating point at
    # ss_1v62_m40 never settles, so every node also gets 1 Tohm to ground (1 pA/V, far below the
    # devices' own leakage; it moves the 24 pF filter by under 0.1 uV in a run).
    lines = [
        ".options klu rshunt=1e12",
        "vdd vdd vss {vdd}",
        "vss vss 0 0",
        "* reference, 100 ps edges through 50 ohm",
        reference_source(vdd, ref_edges_ns),
        "cwire_ref ref vss 20f",
        "vpd pd_src vss pwl(%s)" % pd_points,
        "rpd pd_src pd 50",
        "cwire_stop stop vss 10f",
        "xana ref stop en run runm track fast arm ck0 ck8 ckr sckl lock %s vctrl vdd vss ramtof_analog" % PHASE_PORTS.lower(),
    ]
    # Leave STOP to the caller when no stop times are given
    if stops_ns is not None:
        lines.append(pwl_pulses("stop", "stop", stops_ns, stop_widths or stop_width_ns, vdd))
    return "\n".join(lines)


def run_past_ready(vdd, limit_ns, after_ns):
    """Control lines that run to READY, then after_ns more, and at most to limit_ns."""
    return [
        "stop when v(ready_mon) > %.4f" % (vdd / 2),
        "run",
        "let final = time[length(time) - 1]",
        "if final < %.4g" % ((limit_ns - 1.0) * 1e-9),
        "let limit = final + %.4g" % (after_ns * 1e-9),
        "delete all",
        "stop when time > $&limit",
        "resume",
        "end",
    ]


def ready_run(env, name, title, start_v, stops_ns, pd_release_ns, limit_ns, after_ns):
    """Whole macro from PD release with the filter at start_v, run to READY and after_ns past it;
    returns VCTRL at the end and the logic's events."""
    vvp, _ = compile_logic(env)
    body = "\n".join([
        macro_core(env, pd_release_ns, stops_ns),
        logic_shell(env, vvp),
        filter_ic(start_v),
        ".tran 20p %.1fn 0 %s" % (limit_ns, MAX_STEP),
        ".control",
        "set num_threads=1",
        "save v(ref) v(vctrl) v(ckr) v(xana.ph0) v(xana.ph8) v(xana.xmain.inj) v(ready_mon)",
        *run_past_ready(env["vdd"], limit_ns, after_ns),
        "let vctrl_end_v = v(vctrl)[length(v(vctrl)) - 1]",
        'echo "vctrl_end_v = $&vctrl_end_v"',
        "wrdata lockphase.txt v(xana.ph0)-v(xana.ph8) v(xana.xmain.inj)",
        "wrdata replica.txt v(ckr)",
        ".endc",
    ])
    figures = run(env, name, deck(env, title, body, parents=["ramtof_loop", "ramtof_analog"]))
    if "vctrl_end_v" not in figures:
        raise SimulationError("%s run printed no vctrl_end_v" % name)
    return figures["vctrl_end_v"], read_events(env["dir"] / "ctrl_events.txt")


def reference_source(vdd, edges_ns=None):
    """REF through 50 ohm, free-running or with the given rising edges."""
    if edges_ns is None:
        return "vref ref_src vss pulse(0 %.4f %.4fn 100p 100p %.4fn %.4fn)\nrref ref_src ref 50" % (
            vdd, REF_PERIOD_NS / 2 - 0.05, REF_PERIOD_NS / 2 - 0.1, REF_PERIOD_NS)
    return pwl_pulses("ref", "ref", edges_ns, REF_PERIOD_NS / 2, vdd)


def read_events(path):
    """Parse the logic's event log."""
    events = {"state": [], "count_a": [], "count_b": [], "stop": [], "capture": [], "code": [], "fast": []}
    if not path.exists():
        raise SimulationError("logic event log %s missing" % path)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in events:
            raise SimulationError("unparsed line %d of %s: %r" % (number, path, line))
        try:
            values = [int(x) for x in fields[1:]]
        except ValueError:
            raise SimulationError("unparsed line %d of %s: %r" % (number, path, line))
        events[fields[0]].append([values[0] * 1e-3] + values[1:])
    return events


def lock_phase_ok(path, vdd, pulses=4):
    """1 when the PH0-PH8 crossing nearest each of the last injection pulses is a rising one."""
    waves = read_wrdata(path, ["diff", "inj"])
    time_s, diff, inj = waves["time"], waves["diff"], waves["inj"]
    starts = crossings(time_s, inj, vdd / 2, rising=True)
    ends = crossings(time_s, inj, vdd / 2, rising=False)
    middles = [0.5 * (start + ends[ends > start][0]) for start in starts if np.any(ends > start)][-pulses:]
    if len(middles) < 2:
        raise SimulationError("fewer than two injection pulses recorded in %s" % path)
    up = crossings(time_s, diff, 0.0, rising=True)
    down = crossings(time_s, diff, 0.0, rising=False)
    if len(up) == 0 or len(down) == 0:
        raise SimulationError("PH0 and PH8 do not cross in %s" % path)
    for middle in middles:
        if np.min(np.abs(up - middle)) > np.min(np.abs(down - middle)):
            return 0
    return 1


# A correct lock gives codes within a few LSB of the interval from the epoch (the corner's offset
# is 0.5 to 1.6 LSB), and a ring locked in the wrong polarity gives codes 8 LSB away. The window
# lies halfway between.
CODE_WINDOW_LSB = 4.0
# A capture follows its STOP edge within this time
CAPTURE_NS = 3.0


def epoch_ns(ready_ns):
    """The REF rising edge (50% at 2 ns plus whole periods) on which READY rose."""
    first_edge = REF_PERIOD_NS / 2
    return first_edge + REF_PERIOD_NS * np.floor((ready_ns - first_edge) / REF_PERIOD_NS)


def check_codes(codes, captures, stops_ns, epoch, window=CODE_WINDOW_LSB):
    """Pair each code with its capture and STOP edge, and count the codes outside the window."""
    rows = []
    wrong = 0
    for code in codes:
        earlier = [c for c in captures if c < code[0]]
        edge = [s for s in stops_ns if earlier and 0 < earlier[-1] - s < CAPTURE_NS]
        if not edge:
            print("code %d at %.2f ns follows no captured stop" % (code[1], code[0]))
            wrong += 1
            continue
        true = (edge[-1] - epoch) / LSB_NS
        unwrapped = code[1] + 8192 * np.round((true - code[1]) / 8192)
        residual = unwrapped - true
        bad = abs(residual) > window
        wrong += int(bad)
        rows.append((edge[-1], code[1], residual))
        print("stop at %.4f ns: code %d, interval %.2f LSB, residual %+.2f LSB%s"
              % (edge[-1], code[1], true, residual, "  WRONG" if bad else ""), flush=True)
    return rows, wrong
