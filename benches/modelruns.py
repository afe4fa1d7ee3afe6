"""Block runs of the error model"""
import numpy as np

from macro_netlist import ANALOG_DRIVEN, LOGIC_IN, macro_core
from replica import filter_ic
from spicerun import SimulationError, crossings

PERIOD = 4e-9
BOLTZMANN = 1.380649e-23

# Noise band of one ring stage. The injection restarts the ring from REF every 4 ns, which
# high-passes the ring's own phase noise near REF / 2 pi (40 MHz), and the replica loop, with its
# crossover at 2 to 4 MHz, takes out slower drift of the shared bias. The top lies far above the
# phase node's pole, so the whole white floor is counted.
NOISE_LOW_HZ = 1 / (2 * np.pi * PERIOD)
NOISE_HIGH_HZ = 100e9
NOISE_SWEEP = "dec 20 1meg 100g"

# Band of the resistor check, white and far below any pole
RESISTOR_BAND_HZ = (1e3, 1e6)
RESISTOR_TOLERANCE = 0.3
RESISTOR_BIAS_A = 10e-6

# Whole-macro window: both rings released on the REF edge at 2 ns, four cycles measured from
# 82 ns, when the fine bench's rings have run about as long, then one stop after them.
RELEASE_NS = 0.8
MEASURE_FROM_NS = 81.5
MEASURE_TO_NS = 98.5
STOP_NS = 99.3
STOP_WIDTH_NS = 4.0
WINDOW_END_NS = 103.0
WINDOW_STEP = "20p"
PHASE_NODES = ["xana.ph%d" % k for k in range(16)]

# Sampling instant: STOP at 2 ns; the driving stages' input crossing is searched from 0.5 ns
# before it to 1 ns after it, to under 1 ps in 11 halvings
APERTURE_STOP_NS = 2.0
APERTURE_SPAN_NS = (-0.5, 1.0)
APERTURE_STEPS = 11
# The counters and their capture flops sit behind the logic's input buffers, so their clocks are
# timed at the buffer outputs (ck0_b, ck8_b, sckl_b)
WINDOW_NODES = ["ref", "stop", "xana.sck", "sckl_b", "ck0_b", "ck8_b", "ckr", "vctrl"] + PHASE_NODES


# Noise of one ring stage

def stage_noise_body(env, vctrl):
    """Stage 3 at its crossing, loaded as in the core, on bias lines driven from vctrl."""
    vdd = env["vdd"]
    lines = ["vdd vdd 0 {vdd}"] + bias_lines(vctrl) + [
        "* stage under test, PH1 and PH9 in, PH2 and PH10 out",
        "vcm cm 0 %.4f" % (vdd / 2),
        "vinp ph1 cm dc 0 ac 1",
        "vinn ph9 cm dc 0",
        "xstage ph1 ph9 ph2 ph10 pb nb 0 run vdd 0 ramtof_ring_stage",

        "* next stage, wire, samplers 2 and 10 and the pick-off input copies",
        "xnext ph2 ph10 ph3 ph11 pb nb 0 run vdd 0 ramtof_ring_stage",
        "xs2 ph2 ph10 0 q2 vdd 0 ramtof_sampler",
        "xs10 ph10 ph2 0 q10 vdd 0 ramtof_sampler",
    ]
    # wiring as the core's extraction gives it (cells/ramtof_ilo.spice)
    for node in ("ph2", "ph10", "ph3", "ph11"):
        lines.append("c%s %s 0 6f" % (node, node))
    lines += ["cc2 ph2 ph10 2.75f", "cc3 ph3 ph11 2.75f"]
    for node in ("ph2", "ph10"):
        lines.append("xpick_%s 0 %s 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" % (node, node))
    lines += [
        # Start the operating point search with both outputs of each stage equal, so that it ends
        # at the crossing and not in one of the latch's stable states; the bench checks that it did
        ".nodeset v(ph2)=%.4f v(ph10)=%.4f" % (vdd / 2, vdd / 2),
        ".nodeset v(ph3)=%.4f v(ph11)=%.4f" % (vdd / 2, vdd / 2),

        "* the other stages of both rings and their pulse generators on PB and NB, held static",
    ]
    for k in range(14):
        lines.append("xheld%d vdd 0 hp%d hn%d pb nb 0 run vdd 0 ramtof_ring_stage" % (k, k, k))
        lines.append("chp%d hp%d 0 5f" % (k, k))
        lines.append("chn%d hn%d 0 5f" % (k, k))
    lines += pulse_loads()
    lines += [
        ".control",
        "set num_threads=1",

        "* find the input level at which the output crosses it; at low input levels the sweep",
        "* can rest in one of the latch's stable states and cross there too, so the last crossing,",
        "* on the branch where both outputs are equal, is taken",
        "dc vcm %.4f %.4f 10m" % (0.15 * vdd, 0.85 * vdd),
        "meas dc vtrip when v(ph2)=v(cm) cross=last",
        'set trip = "$&vtrip"',
        "alter vcm dc = $trip",
        "op",
        "let split = v(ph2) - v(ph10)",
        "let level = v(ph2)",
        'echo "trip_v = $trip"',
        'echo "output_v = $&level"',
        'echo "output_split_v = $&split"',

        # PB and NB move both halves of the stage alike, so their noise cancels in the difference
        # at the crossing
        "* output noise of the difference",
        "noise v(ph2,ph10) vinp %s" % NOISE_SWEEP,
        "setplot noise1",
        "wrdata stage_noise.txt onoise_spectrum",
        ".endc",
    ]
    return "\n".join(lines)


def resistor_noise_body():
    """One res_high_po of the bias cell's size, fed a DC current, with its output noise."""
    return "\n".join([
        "iin 0 out dc %g ac 1" % RESISTOR_BIAS_A,
        "xr out 0 0 sky130_fd_pr__res_high_po_0p35 l=3",
        ".control",
        "set num_threads=1",
        "op",
        "let resistance = v(out) / %g" % RESISTOR_BIAS_A,
        'echo "resistor_ohm = $&resistance"',
        "noise v(out) iin dec 10 %g %g" % RESISTOR_BAND_HZ,
        "setplot noise1",
        "wrdata resistor_noise.txt onoise_spectrum",
        ".endc",
    ])


def resistor_noise_ratio(freq_hz, density, resistance_ohm, temp_c, band=RESISTOR_BAND_HZ):
    """Mean noise power density in the band over 4kTR."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq_hz >= band[0] * 0.999) & (freq_hz <= band[1] * 1.001)
    if inside.sum() < 2:
        raise SimulationError("resistor noise spectrum has %d points in the band" % inside.sum())
    if not np.all(np.isfinite(density[inside])) or not np.isfinite(resistance_ohm) or resistance_ohm <= 0:
        raise SimulationError("resistor noise run gave no usable numbers")
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) * resistance_ohm
    return float(np.mean(density[inside] ** 2) / thermal)


# Sampling instant

def bias_lines(vctrl):
    """The bias cell at vctrl with the wire of the core's PB and NB lines."""
    return [
        "ven en 0 {vdd}",
        "vrun run 0 {vdd}",
        "vctrl vctrl 0 %.5f" % vctrl,
        "xbias vctrl en pb nb vdd 0 ramtof_bias",
        "cwire_pb pb 0 30f",
        "cwire_nb nb 0 30f",
    ]


def pulse_loads():
    """Both rings' pulse generators, held off, as loads on PB and NB."""
    lines = []
    for name in ("main", "replica"):
        lines.append("xpulse_%s 0 vdd pb nb inj_%s vdd 0 ramtof_pulse_gen" % (name, name))
        lines.append("cinj_%s inj_%s 0 2f" % (name, name))
    return lines


def aperture_body(env, vctrl, slope_v_per_s, cross_ns):
    """Stop receiver and the sampler array on one STOP edge. Eight ring stages at the core's bias
    drive the sixteen phase nodes, each loaded as in the core, so the samplers' kickback meets a
    stage's output as it does in the ring. The stages' inputs cross at cross_ns with the ring's
    slope; samplers 0 to 7 read 1 when their node pair crossed before the sampling instant, and the
    run prints when each pair crossed."""
    vdd = env["vdd"]
    # Each input swings rail to rail at half the differential slope of PH k - PH k+8
    ramp_ns = 2 * vdd / (slope_v_per_s * 1e-9)
    rising = "0 0 %.4fn 0 %.4fn %.4f" % (cross_ns - ramp_ns / 2, cross_ns + ramp_ns / 2, vdd)
    falling = "0 %.4f %.4fn %.4f %.4fn 0" % (vdd, cross_ns - ramp_ns / 2, vdd, cross_ns + ramp_ns / 2)
    phases = " ".join("ph%d" % k for k in range(16))
    outputs = " ".join("sq%d" % k for k in range(16))
    lines = ["vdd vdd 0 {vdd}"] + bias_lines(vctrl) + [
        "vstop stop_src 0 pwl(0 0 %.4fn 0 %.4fn %.4f)" % (APERTURE_STOP_NS - 0.05, APERTURE_STOP_NS + 0.05, vdd),
        "rstop stop_src stop 50",
        "cwire_stop stop 0 10f",
        "varm arm_d 0 %.4f" % vdd,
        "xbuf_arm arm_d 0 0 vdd vdd arm sky130_fd_sc_hd__buf_2",
        "cout_arm arm 0 10f",
        "xstop stop arm sck sckl vdd 0 ramtof_stop_rx",
        "xbuf_sckl sckl 0 0 vdd vdd sckl_b sky130_fd_sc_hd__buf_1",
        "cin_sckl sckl_b 0 2f",
        "xsamplers %s sck %s vdd 0 ramtof_samplers" % (phases, outputs),
        "* inputs of the driving stages, the previous phases of the ring",
        "vinp inp 0 pwl(%s)" % rising,
        "vinn inn 0 pwl(%s)" % falling,
    ]
    for k in range(8):
        lines += [
            # stage k drives PH k up and PH k+8 down, as the ring's stage k+1 does
            "xdrive%d inp inn ph%d ph%d pb nb 0 run vdd 0 ramtof_ring_stage" % (k, k, k + 8),
            # the next stage's inputs, with its own outputs loaded like a phase
            "xnext%d ph%d ph%d np%d nn%d pb nb 0 run vdd 0 ramtof_ring_stage" % (k, k, k + 8, k, k),
            "cnp%d np%d 0 5f" % (k, k),
            "cnn%d nn%d 0 5f" % (k, k),
        ]
    for k in range(16):
        # the core's wire estimate and the pick-off's input device on every phase
        lines.append("cph%d ph%d 0 5f" % (k, k))
        lines.append("xpick%d 0 ph%d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" % (k, k))
        lines.append("xbuf_sq%d sq%d 0 0 vdd vdd sq%d_b sky130_fd_sc_hd__buf_1" % (k, k, k))
        lines.append("cin_sq%d sq%d_b 0 2f" % (k, k))
    lines += pulse_loads()
    lines += [
        receiver_idle_ic(vdd),
        # A 20 ps step moves the found instant against a 5 ps step by 2 ps at tt_1v80_25 and under 0.1 ps at ss_1v62_m40
        ".tran 20p %.4fn" % (APERTURE_STOP_NS + APERTURE_SPAN_NS[1] + 1.5),
        ".control",
        "set num_threads=1",
        "run",
        "meas tran stop_at when v(stop)=%.4f rise=1" % (vdd / 2),
        'echo "stop_at_s = $&stop_at"',
    ]
    for k in range(8):
        lines.append("let pair%d = v(ph%d) - v(ph%d)" % (k, k, k + 8))
        lines.append("meas tran cross%d when pair%d=0 rise=1" % (k, k))
        lines.append('echo "cross%d_s = $&cross%d"' % (k, k))
        lines.append("let level%d = v(sq%d)[length(time) - 1]" % (k, k))
        lines.append('echo "sq%d_v = $&level%d"' % (k, k))
    lines.append(".endc")
    return "\n".join(lines)


def receiver_idle_ic(vdd, path="xstop"):
    """Start the stop receiver idle, neither firing nor held disarmed. Its firing latch resets
    itself and has no DC state of its own, and an operating point that lands part-way fires it at
    the start; with ARM held high by a source, which never falls after a pulse as the logic's does,
    the receiver would then stay disarmed for the whole run."""
    return ".ic v(%s.firen)=%.4f v(%s.dis)=0" % (path, vdd, path)


def node_crossing(figures):
    """Mean time at which the eight driven node pairs crossed."""
    names = ["cross%d_s" % k for k in range(8)]
    missing = [n for n in names if n not in figures]
    if missing:
        raise SimulationError("aperture run printed no %s" % ", ".join(missing))
    return float(np.mean([figures[n] for n in names]))


def crossing_first(figures, vdd):
    """True when samplers 0 to 7 all read the crossing as before the sampling instant, False when
    none does; a split decision is returned as None."""
    levels = []
    for k in range(8):
        name = "sq%d_v" % k
        if name not in figures:
            raise SimulationError("aperture run printed no %s" % name)
        levels.append(figures[name] > vdd / 2)
    if all(levels):
        return True
    if not any(levels):
        return False
    return None


# Whole-macro window

def window_body(env, vctrl):
    """The analog macro with the filter held at vctrl, both rings released on one REF edge and one
    stop after the measured cycles; the logic's control lines come from sources through kit buffers."""
    vdd = env["vdd"]
    lines = [
        macro_core(env, RELEASE_NS, [STOP_NS], stop_width_ns=STOP_WIDTH_NS),
        "* logic inputs, the loads of the macro's outputs",
    ]
    for name in LOGIC_IN:
        node = name.lower()
        lines.append("xbuf_%s %s vss vss vdd vdd %s_b sky130_fd_sc_hd__buf_1" % (node, node, node))
        lines.append("cin_%s %s_b vss 2f" % (node, node))

    # Hold TRACK low, so that the hold switch keeps VCTRL at the searched value. Closed, the loop
    # would still be in its acquisition tail here, and it takes far longer than this window to
    # settle to the 0.03% of frequency that 10 ps of crossing needs.
    lines.append("* control lines from sources through the logic's output buffers")
    for name in ANALOG_DRIVEN:
        node = name.lower()
        if node in ("track", "fast"):
            lines.append("v%s %s_d vss 0" % (node, node))
        elif node == "en":
            lines.append("v%s %s_d vss %.4f" % (node, node, vdd))
        else:
            lines.append("v%s %s_src vss pwl(0 0 %.4fn 0 %.4fn %.4f)" % (node, node, RELEASE_NS - 0.05, RELEASE_NS + 0.05, vdd))
            lines.append("r%s %s_src %s_d 50" % (node, node, node))
        lines.append("xbuf_%s %s_d vss vss vdd vdd %s sky130_fd_sc_hd__buf_2" % (node, node, node))
        lines.append("cout_%s %s vss 10f" % (node, node))

    saves = " ".join("v(%s)" % n for n in WINDOW_NODES)
    lines += [
        filter_ic(vctrl),
        receiver_idle_ic(vdd, "xana.xstop"),
        ".tran %s %.1fn 0 %s" % (WINDOW_STEP, WINDOW_END_NS, WINDOW_STEP),
        ".control",
        "set num_threads=1",
        "save %s v(xana.xmain.inj)" % saves,
        "run",
        "set filetype=ascii",
        "write window.raw %s" % saves,
        "wrdata lockphase.txt v(xana.ph0)-v(xana.ph8) v(xana.xmain.inj)",
        ".endc",
    ]
    return "\n".join(lines)


def window_vectors(waves):
    """Time, REF and the 16 phase differences PH k - PH k+8 from the window's raw data."""
    names = ["time"] + ["v(%s)" % n for n in WINDOW_NODES]
    missing = [n for n in names if n not in waves]
    if missing:
        raise SimulationError("window raw file lacks %s" % ", ".join(missing))
    phases = np.array([waves["v(xana.ph%d)" % k] - waves["v(xana.ph%d)" % ((k + 8) % 16)] for k in range(16)])
    return waves["time"], waves["v(ref)"], phases


# Measurements

def unwrapped_crossings(delays, period=PERIOD):
    """Mean crossing of each phase over the measured cycles, each after the one before, and the
    largest move of any crossing from its first cycle."""
    delays = np.array(delays, dtype=float)
    if delays.ndim != 2 or delays.shape[1] != 16 or delays.shape[0] < 2 or not np.all(np.isfinite(delays)):
        raise SimulationError("crossing table has shape %s or holds no numbers" % (delays.shape,))
    for k in range(1, 16):
        while delays[:, k].mean() < delays[:, k - 1].mean():
            delays[:, k] += period
    if delays[:, -1].mean() - delays[:, 0].mean() >= period:
        raise SimulationError("phases are not in ring order")
    drift = float(np.abs(delays - delays[0]).max())
    return delays.mean(axis=0), drift


def edge_delay(time_s, start, end, level, after_s, end_rising=True):
    """Delay from the first rising crossing of start after after_s to the next crossing of end,
    rising or falling."""
    starts = crossings(time_s, start, level)
    starts = starts[starts > after_s]
    if len(starts) == 0:
        raise SimulationError("no rising edge after %.2f ns" % (after_s * 1e9))
    ends = crossings(time_s, end, level, rising=end_rising)
    ends = ends[ends > starts[0]]
    if len(ends) == 0:
        raise SimulationError("no response to the edge at %.3f ns" % (starts[0] * 1e9))
    return float(ends[0] - starts[0])


def clock_delay(time_s, difference, clock, level, start_s, stop_s, period=PERIOD):
    """Mean delay from each rising zero crossing of difference in [start_s, stop_s] to the next
    rising crossing of clock through level; every delay must lie within one period."""
    edges = crossings(time_s, difference, 0.0)
    edges = edges[(edges >= start_s) & (edges <= stop_s)]
    if len(edges) < 2:
        raise SimulationError("fewer than two phase crossings between %.1f and %.1f ns" % (start_s * 1e9, stop_s * 1e9))
    clocks = crossings(time_s, clock, level)
    delays = []
    for edge in edges:
        after = clocks[clocks > edge]
        if len(after) == 0 or after[0] - edge >= period:
            raise SimulationError("no clock edge within a period of the crossing at %.3f ns" % (edge * 1e9))
        delays.append(after[0] - edge)
    return float(np.mean(delays)), float(np.ptp(delays))


def write_density(path, histogram, dnl, inl):
    """One row per code, for the datasheet's plots."""
    rows = ["code,hits,dnl_lsb,inl_lsb"]
    rows += ["%d,%d,%.6f,%.6f" % (code, hits, d, i) for code, (hits, d, i) in enumerate(zip(histogram, dnl, inl))]
    path.write_text("\n".join(rows) + "\n")


def write_crossings(path, model_s, macro_s):
    rows = ["phase,model_ps,macro_ps"]
    rows += ["%d,%.4f,%.4f" % (k, m * 1e12, w * 1e12) for k, (m, w) in enumerate(zip(model_s, macro_s))]
    path.write_text("\n".join(rows) + "\n")
