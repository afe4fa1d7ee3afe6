"""Self-checking logic bench and reset test"""
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace

import numpy as np

import routed
from spicerun import ROOT, SimulationError, main, report

sys.path.insert(0, str(ROOT / "model"))
import ramtof_model as model  # noqa: E402

PERIOD_PS = 4000
LSB_PS = 250
CODES = model.CODES
SEED = 7
RTL = ROOT / "rtl" / "ramtof_ctrl.sv"
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"
STIMULUS = "logic_stimulus.txt"
RESULTS = "logic_results.txt"
KINDS = ("must", "ignore", "either", "drop")
ANCHORS = ("pd", "wake", "acquire", "main", "epoch")
# Cells without delays, because the bench delays the counters itself
GATE_DEFINES = ("-DFUNCTIONAL",)


@dataclass(frozen=True)
class Timing:
    """Delays at the logic's ports in ps: REF to PH0 (t_inj), PH0 to CK0 (pick-off), counter
    clock-to-output, STOP to the sampling instant and to SCKL, the stop pulse's width, and clock
    to ARM."""
    t_inj: int
    pickoff: int
    clock_to_q: int
    sample: int
    capture: int
    pulse: int
    arm: int

    @property
    def ref_to_ck0(self):
        return self.t_inj + self.pickoff


# t_inj, pick-off, sampling instant, SCKL and its width come from the model bench logs and window of
# the CI run on commit 4a1fdc0 (schematic), in ps
ANALOG = {
    "tt_1v80_25": dict(t_inj=146, pickoff=285, sample=313, capture=426, pulse=920),
    "ss_1v62_m40": dict(t_inj=250, pickoff=446, sample=451, capture=669, pulse=1597),
    "ff_1v98_105": dict(t_inj=125, pickoff=201, sample=275, capture=360, pulse=681),
}


def measured(path=None):
    """Each corner's analog delays, with the counters and ARM delayed as the routed logic delays
    them (flow/routed.json), as the whole-macro runs take them. Both counters take the later of
    their two routed delays."""
    timings = {}
    for corner, analog in ANALOG.items():
        counters = routed.counter_delays_ps(corner, path)
        arm = int(round(1000 * routed.corner_figures(corner, path)["sckl_to_arm_ns"]))
        timings[corner] = Timing(clock_to_q=max(counters["ck0"], counters["ck8"]), arm=arm, **analog)
    return timings


MEASURED = measured()
NOMINAL = "tt_1v80_25"

# Codes must equal the model's where REF to CK0 lies within the measured range and this margin
RANGE_MARGIN_PS = 250
# Counters moved by the capture margin that the specification holds the model to
CAPTURE_MARGIN_PS = 400
# Release sweep over a whole REF cycle, off the REF edges
SWEEP_PS = [125 + LSB_PS * k for k in range(16)]

HOLD_PS = 60000
COLD_CYCLES = 48
FIRST_STOP_PS = 12000
STOP_WIDTH_PS = 2000


@dataclass
class Stop:
    anchor: str
    time_ps: int
    kind: str
    width_ps: int = STOP_WIDTH_PS
    pattern: int = 0
    expected: int = -1
    model_code: int = -1


@dataclass
class Gap:
    anchor: str
    time_ps: int
    length_ps: int
    level: int
    state: str


@dataclass
class PowerDown:
    anchor: str
    time_ps: int
    hold_ps: int


@dataclass
class Run:
    name: str
    case: str
    timing: Timing
    ref_to_ck0: int
    counter_delay: int
    exact: bool
    slow_cycles: int = 0
    events: list = field(default_factory=list)
    capture_delay: int = None
    pulse: int = None

    def __post_init__(self):
        if self.capture_delay is None:
            self.capture_delay = self.timing.capture
        if self.pulse is None:
            self.pulse = self.timing.pulse

    @property
    def stops(self):
        return [e for e in self.events if isinstance(e, Stop)]


# Stimulus from the model

def fine_stage(t_inj_ps):
    """Sixteen ideal phases 250 ps apart after t_inj, no offsets and no jitter."""
    crossing = (t_inj_ps + LSB_PS * np.arange(model.PHASES)) * 1e-12
    return model.FineStage(crossing_s=crossing, slope_v_per_s=np.ones(model.PHASES),
                           offset_v=np.zeros(model.PHASES), stage_jitter_s=0.0)


def counter_timing(timing):
    """The counters are captured at the end of the stop pulse."""
    return model.CounterTiming(sample_delay_s=timing.sample * 1e-12,
                               capture_delay_s=(timing.capture + timing.pulse) * 1e-12,
                               ck0_delay_s=timing.pickoff * 1e-12, ck8_delay_s=timing.pickoff * 1e-12,
                               clock_to_q_s=timing.clock_to_q * 1e-12)


def patterns(stops_ps, timing):
    """SQ[15:0] held by the samplers for each stop, as integers with SQ[k] in bit k.

    The instants are summed as the model's conversion sums them, so that a stop sampled exactly
    on a crossing gets the same fine code in both.
    """
    instants = np.asarray(stops_ps, dtype=float) * 1e-12 + counter_timing(timing).sample_delay_s
    samples = model.held_samples(instants, fine_stage(timing.t_inj))
    return samples.astype(np.int64) @ (1 << np.arange(model.PHASES))


def expected_codes(stops_ps, timing):
    """The model's codes of stops at STOP-pin times after the epoch."""
    return model.convert(np.asarray(stops_ps, dtype=float) * 1e-12, fine_stage(timing.t_inj), counter_timing(timing))


def fill(run):
    """Give every stop its SQ pattern and the model's code; only exact runs check the code."""
    stops = run.stops
    if not stops:
        return run
    times = [s.time_ps for s in stops]
    for stop, pattern, code in zip(stops, patterns(times, run.timing), expected_codes(times, run.timing)):
        bits = (int(pattern) >> np.arange(model.PHASES)) & 1
        if model.fine_code(bits[None, :].astype(bool))[0] != code % model.PHASES:
            raise SimulationError("%s: the stop at %d ps has SQ %04x but the model's code %d"
                                  % (run.name, stop.time_ps, pattern, code))
        stop.pattern = int(pattern)
        stop.model_code = int(code)
        stop.expected = int(code) if run.exact and stop.anchor == "epoch" and stop.kind != "ignore" else -1
    return run


def add_bubbles(run, rng):
    """Flip one sampler inside the run of ones or zeros of each stop, as a wrong decision would.

    The majority of three neighbours must remove it, so the model's code stands.
    """
    for stop in run.stops:
        bits = (stop.pattern >> np.arange(model.PHASES)) & 1
        last = int(model.fine_code(bits[None, :].astype(bool))[0])
        flip = (last + int(rng.choice([-5, -4, -3, 3, 4, 5]))) % model.PHASES
        bits[flip] ^= 1
        if int(model.fine_code(bits[None, :].astype(bool))[0]) != last:
            raise SimulationError("%s: a bubble at SQ[%d] moves the model's fine code" % (run.name, flip))
        stop.pattern = int(bits @ (1 << np.arange(model.PHASES)))
    return run


def random_stops(rng, count, start_ps=FIRST_STOP_PS, gap_ps=(20000, 120000)):
    times = start_ps + np.cumsum(rng.integers(*gap_ps, size=count)) - gap_ps[0]
    return [Stop("epoch", int(t), "must") for t in times]


def boundary_stops(timing, start_ps=FIRST_STOP_PS, spacing_cycles=6):
    """Stops whose sampling instants lie at both ends and inside every fine code."""
    stops = []
    cycle = start_ps // PERIOD_PS + 1
    for code in range(model.PHASES):
        for inside in (2, 30, 125, 220, 248):
            instant = cycle * PERIOD_PS + timing.t_inj + code * LSB_PS + inside
            stops.append(Stop("epoch", instant - timing.sample, "must"))
            cycle += spacing_cycles
    return stops


def corner_runs(rng):
    """Each corner's measured delays, then its counters moved by the capture margin both ways."""
    runs = []
    for corner, timing in MEASURED.items():
        stops = boundary_stops(timing) + random_stops(rng, 48, start_ps=2200000)
        runs.append(Run("corner_%s" % corner, "corner", timing, timing.ref_to_ck0, timing.clock_to_q, True,
                        slow_cycles=COLD_CYCLES, events=stops))
        # Move the capture instead of the counters. A later CK0 would also move the edge that takes
        # counter A's release from REF falling, which the routed clock tree does not, and shift the
        # epoch by a cycle.
        runs.append(Run("margin_%s_early" % corner, "capture_margin", timing, timing.ref_to_ck0, timing.clock_to_q,
                        True, events=boundary_stops(timing), capture_delay=timing.capture + CAPTURE_MARGIN_PS))
        runs.append(Run("margin_%s_late" % corner, "capture_margin", timing, timing.ref_to_ck0, timing.clock_to_q,
                        True, events=boundary_stops(timing), pulse=timing.pulse - CAPTURE_MARGIN_PS))
    return runs


def sweep_runs(rng):
    """REF to CK0 over a whole cycle at the typical delays, the phases moving with CK0."""
    nominal = MEASURED[NOMINAL]
    low = min(t.ref_to_ck0 for t in MEASURED.values()) - RANGE_MARGIN_PS
    high = max(t.ref_to_ck0 for t in MEASURED.values()) + RANGE_MARGIN_PS
    runs = []
    for delay in SWEEP_PS:
        timing = replace(nominal, t_inj=delay - nominal.pickoff)
        runs.append(Run("release_%04d" % delay, "release_sweep", timing, delay, nominal.clock_to_q,
                        low <= delay <= high, events=random_stops(rng, 48)))
    return runs


def bad_input_runs(rng):
    """The stops and REF losses that the sequences must survive."""
    timing = MEASURED[NOMINAL]

    def run(name, case, events, slow_cycles=0):
        return Run(name, case, timing, timing.ref_to_ck0, timing.clock_to_q, True, slow_cycles, events)

    def after(first_ps, count=4):
        return random_stops(rng, count, start_ps=first_ps, gap_ps=(20000, 60000))

    runs = []

    # Stop in power-down, then wake
    runs.append(run("stop_in_pd", "stop_in_pd",
                    [Stop("pd", t, "ignore") for t in (5000, 21300, 40700)] + after(FIRST_STOP_PS)))

    # Stop in each wake state and before ARM
    runs.append(run("stop_before_ready", "stop_before_ready",
                    [Stop("wake", 10300, "ignore"), Stop("wake", 60700, "ignore"), Stop("acquire", 20500, "ignore"),
                     Stop("main", 10900, "ignore"), Stop("epoch", 1100, "ignore"), Stop("epoch", 5300, "ignore")]
                    + after(FIRST_STOP_PS), slow_cycles=COLD_CYCLES))

    # Follow a stop with one in the dead time, ignored up to 8 ns, maybe converted later
    events = []
    start = FIRST_STOP_PS
    for second_ns, kind in ((2, "ignore"), (4, "ignore"), (8, "ignore"), (12, "either"), (15, "either")):
        first = start + int(rng.integers(0, PERIOD_PS))
        events.append(Stop("epoch", first, "must", width_ps=1000))
        events.append(Stop("epoch", first + second_ns * 1000, kind, width_ps=1000))
        start = first + 60000
    runs.append(run("dead_time", "dead_time", events + after(start)))

    # Send runt pulses, then re-rise STOP during and after a runt's pulse
    events = []
    start = FIRST_STOP_PS
    for width in (300, 600, 900):
        first = start + int(rng.integers(0, PERIOD_PS))
        events.append(Stop("epoch", first, "either", width_ps=width))
        start = first + 40000
    first = start + int(rng.integers(0, PERIOD_PS))
    events += [Stop("epoch", first, "either", width_ps=600), Stop("epoch", first + 1200, "ignore", width_ps=400),
               Stop("epoch", first + 2500, "ignore", width_ps=500)]
    runs.append(run("runt", "runt", events + after(first + 40000)))

    # Stop REF during acquisition, held low and held high
    for level in (0, 1):
        runs.append(run("ref_lost_acquire_%s" % ("low", "high")[level], "ref_lost_acquire",
                        [Gap("acquire", 24000, 300000, level, "acquire")] + after(FIRST_STOP_PS)))

    # Stop REF during conversion with a result pending
    for level in (0, 1):
        first = 40300
        runs.append(run("ref_lost_convert_%s" % ("low", "high")[level], "ref_lost_convert",
                        [Stop("epoch", 14300, "must"), Stop("epoch", first, "drop", width_ps=1000),
                         Gap("epoch", first + 200, 200000, level, "convert")] + after(FIRST_STOP_PS)))

    # Send stops every 16 ns, the longest dead time, at the slowest ARM too
    for corner in (NOMINAL, "ss_1v62_m40"):
        slow = MEASURED[corner]
        stops = [Stop("epoch", FIRST_STOP_PS + 16000 * k + 37 * k, "must") for k in range(32)]
        runs.append(Run("stop_rate_%s" % corner, "stop_rate", slow, slow.ref_to_ck0, slow.clock_to_q, True,
                        events=stops))

    # Flip one sampler in every stop
    runs.append(run("bubble", "bubble", random_stops(rng, 24)))

    # Raise PD with a result pending
    runs.append(run("pd_pending", "pd_pending",
                    [Stop("epoch", 14300, "must"), Stop("epoch", 40300, "drop", width_ps=1000),
                     PowerDown("epoch", 41000, 100000)]
                    + after(FIRST_STOP_PS)))
    return runs


def stimulus(seed=SEED):
    rng = np.random.default_rng(seed)
    runs = corner_runs(rng) + sweep_runs(rng) + bad_input_runs(rng)
    for run in runs:
        fill(run)
        check_overlaps(run)
        if run.case == "bubble":
            add_bubbles(run, rng)
    return runs


def check_overlaps(run):
    """Refuse stop pulses on one anchor that leave STOP low for under 200 ps between them."""
    stops = sorted(((s.anchor, s.time_ps, s.width_ps) for s in run.stops))
    for (anchor, start, width), (next_anchor, next_start, _) in zip(stops, stops[1:]):
        if anchor == next_anchor and next_start < start + width + 200:
            raise SimulationError("%s: stops at %d and %d ps overlap" % (run.name, start, next_start))


def stimulus_text(runs):
    lines = []
    for run in runs:
        for event in run.events:
            if event.anchor not in ANCHORS or (isinstance(event, Stop) and event.kind not in KINDS):
                raise SimulationError("%s: event %r has an unknown anchor or kind" % (run.name, event))
        t = run.timing
        lines.append("run %s %d %d %d %d %d %d %d %d" % (run.name, HOLD_PS, run.ref_to_ck0, run.counter_delay,
                                                        t.sample, run.capture_delay, run.pulse, t.arm,
                                                        run.slow_cycles))
        for event in run.events:
            if isinstance(event, Stop):
                lines.append("stop %s %d %d %04x %s %d" % (event.anchor, event.time_ps, event.width_ps,
                                                           event.pattern, event.kind, event.expected))
            elif isinstance(event, Gap):
                lines.append("gap %s %d %d %d %s" % (event.anchor, event.time_ps, event.length_ps, event.level,
                                                     event.state))
            else:
                lines.append("pd %s %d %d" % (event.anchor, event.time_ps, event.hold_ps))
    return "\n".join(lines) + "\n"


# Simulator output

LINE = {
    "run": re.compile(r"^run (\d+) (\S+)$"),
    "ready": re.compile(r"^ready (\d+) (\d+)$"),
    "code": re.compile(r"^code (\d+) (\d+) (\d+) (-?\d+)$"),
    "fail": re.compile(r"^fail (-?\d+) (-?\d+) (\d+) (\S+)$"),
    "runend": re.compile(r"^runend (\d+) (\d+)$"),
    "done": re.compile(r"^done (\d+) (\d+) (\d+)$"),
}


def parse_results(text, runs):
    """Codes, failures and READY edges by run, from the testbench's result file."""
    if not text.strip():
        raise SimulationError("the logic testbench wrote no results")
    parsed = {"codes": {}, "fails": [], "ready": {}, "ended": {}, "done": None}
    stop_run = [index for index, run in enumerate(runs) for _ in run.stops]
    for number, line in enumerate(text.splitlines(), 1):
        kind = line.split(" ", 1)[0]
        match = LINE.get(kind) and LINE[kind].match(line)
        if not match:
            raise SimulationError("unparsed line %d of the logic results: %r" % (number, line))
        values = match.groups()
        if kind == "run":
            index = int(values[0])
            if index >= len(runs) or values[1] != runs[index].name:
                raise SimulationError("run %s %s is not in the stimulus" % values)
        elif kind == "ready":
            parsed["ready"].setdefault(int(values[0]), []).append(int(values[1]))
        elif kind == "code":
            run, stop, code, expected = (int(v) for v in values)
            if stop >= len(stop_run) or stop_run[stop] != run:
                raise SimulationError("code line %d names stop %d of run %d, which the stimulus lacks" % (number, stop, run))
            parsed["codes"][stop] = code
        elif kind == "fail":
            parsed["fails"].append((int(values[0]), int(values[1]), int(values[2]), values[3]))
        elif kind == "runend":
            parsed["ended"][int(values[0])] = int(values[1])
        else:
            parsed["done"] = tuple(int(v) for v in values)
    done = parsed["done"]
    if done is None:
        raise SimulationError("the logic testbench did not finish")
    if done[1] != len(runs) or done[2] != len(stop_run):
        raise SimulationError("the testbench ran %d runs and %d stops, the stimulus has %d and %d"
                              % (done[1], done[2], len(runs), len(stop_run)))
    if done[0] != len(parsed["fails"]) or sorted(parsed["ended"]) != list(range(len(runs))):
        raise SimulationError("the testbench's failure count or run ends do not add up")
    return parsed


def offset_fit(times_ps, codes):
    """The offset that most codes agree with, as code = floor(t / LSB + offset) mod 8192.

    Returns the middle of the offsets that the agreeing codes allow, and the number of codes
    that disagree with it.
    """
    times = np.asarray(times_ps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(codes) == 0:
        raise SimulationError("no codes to fit an offset to")

    # Each code allows offsets in (r, r + 1], r unwrapped about the first
    residual = codes - times / LSB_PS
    residual = residual[0] + np.mod(residual - residual[0] + CODES / 2, CODES) - CODES / 2
    best = None
    for candidate in residual + 1:
        agree = (residual < candidate) & (candidate <= residual + 1)
        if best is None or agree.sum() > best.sum():
            best = agree
    low, high = residual[best].max(), residual[best].min() + 1
    return 0.5 * (low + high), int((~best).sum())


def whole_cycles(offset, timing):
    """Whole REF cycles between a fitted offset and the fine part, (sampling instant - t_inj) / LSB."""
    return int(np.round((offset - (timing.sample - timing.t_inj) / LSB_PS) / model.PHASES))


def judge(runs, parsed):
    """Failures by case, and the offset of each release step with the codes that miss it."""
    by_case = {}
    for run in runs:
        by_case.setdefault(run.case, {"runs": 0, "failures": 0, "codes": 0, "stops": 0})
        by_case[run.case]["runs"] += 1
    for run_index, _, _, _ in parsed["fails"]:
        if run_index < 0:
            by_case.setdefault("bench", {"runs": 0, "failures": 0, "codes": 0, "stops": 0})["failures"] += 1
        else:
            by_case[runs[run_index].case]["failures"] += 1

    index = 0
    offsets = []
    for run in runs:
        stats = by_case[run.case]
        times, codes = [], []
        for stop in run.stops:
            stats["stops"] += 1
            if index in parsed["codes"]:
                stats["codes"] += 1
                if stop.anchor == "epoch" and stop.kind == "must":
                    times.append(stop.time_ps)
                    codes.append(parsed["codes"][index])
            index += 1
        if run.case == "release_sweep":
            if not codes:
                stats["failures"] += 1
                offsets.append((run, None, None))
                continue
            offset, disagree = offset_fit(times, codes)
            stats["failures"] += disagree
            offsets.append((run, offset, disagree))
    return by_case, offsets


# Simulations

def simulate(env, top, sources, name, defines=()):
    folder = env["dir"]
    vvp = folder / (name + ".vvp")
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", top] + list(defines) + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise SimulationError("iverilog %s failed:\n%s" % (name, result.stderr[-2000:]))
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    # vvp carries on after some run-time errors, so any error line fails the run
    errors = [l for l in (result.stdout + result.stderr).splitlines() if re.search(r"error|sorry", l, re.I)]
    if result.returncode != 0 or errors:
        raise SimulationError("vvp %s failed (exit %d):\n%s" % (name, result.returncode, "\n".join(errors[:8])))
    return result.stdout


def conversion_bench(env, runs, label, sources, defines=()):
    """Run the stimulus on one netlist of the logic; its failures and the release offsets' whole cycles."""
    folder = env["dir"]
    (folder / RESULTS).unlink(missing_ok=True)
    name = "logic_tb_" + label.split()[0].lower()
    simulate(env, "logic_tb", list(sources) + [TESTBENCH], name, defines)
    path = folder / RESULTS
    if not path.exists():
        raise SimulationError("the logic testbench wrote no %s" % RESULTS)
    path = path.rename(folder / (name + "_results.txt"))
    parsed = parse_results(path.read_text(), runs)
    by_case, offsets = judge(runs, parsed)

    # Report each release step, then each case
    previous = None
    for run, offset, disagree in offsets:
        if offset is None:
            print("logic: %s: %s gave no codes" % (label, run.name), flush=True)
            continue
        cycles = whole_cycles(offset, run.timing)
        moved = "" if previous is None or cycles == previous else ", moved by %+d cycle" % (cycles - previous)
        print("logic: %s: release %.3f ns: offset %.3f LSB, %+d whole cycles%s, %d codes off it%s"
              % (label, run.ref_to_ck0 / 1000, offset, cycles, moved, disagree,
                 ", checked against the model" if run.exact else ""), flush=True)
        previous = cycles
    for case, stats in by_case.items():
        print("logic: %s: case %s: %d runs, %d stops, %d codes, %d failures"
              % (label, case, stats["runs"], stats["stops"], stats["codes"], stats["failures"]), flush=True)
    for run_index, stop, time_ps, what in parsed["fails"][:40]:
        where = runs[run_index].name if run_index >= 0 else "bench"
        print("logic: %s: FAIL %s stop %d at %.3f ns: %s" % (label, where, stop, time_ps / 1000, what), flush=True)
    cycles = sorted({whole_cycles(o, r.timing) for r, o, _ in offsets if o is not None})
    return sum(stats["failures"] for stats in by_case.values()), cycles


def gate_sources(env):
    """The synthesised netlist and the kit's cell models."""
    from logic_netlist import synthesize
    netlist, liberty = synthesize(env, NOMINAL)
    models = liberty.parent.parent / "verilog"
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist]
    for path in sources:
        if not path.exists():
            raise SimulationError("%s missing" % path)
    return sources


# Reset test

RESET_LINE = re.compile(r"^unknown (\S+) control (\d+) code (\d+)$")


def parse_reset(text, netlist):
    """Unknown output bits after reset: every output with REF running, and the control outputs
    with REF stopped, because the RTL clears CODE on REF edges only."""
    found = {}
    for line in text.splitlines():
        match = RESET_LINE.match(line.strip())
        if match:
            found[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    if set(found) != {"ref_stopped", "ref_running"} or "reset done" not in text:
        raise SimulationError("the reset test of the %s printed %s" % (netlist, sorted(found) or "nothing"))
    stopped, running = found["ref_stopped"], found["ref_running"]
    print("logic: reset of the %s: %d control and %d CODE bits unknown with REF stopped, %d and %d with REF running"
          % (netlist, stopped[0], stopped[1], running[0], running[1]), flush=True)
    return stopped[0] + running[0] + running[1]


def reset_test(env, gates):
    total = parse_reset(simulate(env, "logic_reset", [RTL, RESET_BENCH], "reset_rtl"), "RTL")
    # Repeat on the cells, whose models are pessimistic about unknowns
    text = simulate(env, "logic_reset", gates + [RESET_BENCH], "reset_gates", GATE_DEFINES)
    return total + parse_reset(text, "gate netlist")


def bench(env):
    runs = stimulus()
    (env["dir"] / STIMULUS).write_text(stimulus_text(runs))
    print("logic: %d runs, %d stops, seed %d" % (len(runs), sum(len(r.stops) for r in runs), SEED), flush=True)
    failures, cycles = conversion_bench(env, runs, "RTL", [RTL])
    print("logic: RTL: the release sweep's offsets take %s whole cycles"
          % " and ".join("%+d" % c for c in cycles), flush=True)
    gates = gate_sources(env)
    gate_failures, _ = conversion_bench(env, runs, "gate netlist", gates, GATE_DEFINES)
    unknown = reset_test(env, gates)
    report("failures", failures + gate_failures, "%d")
    report("unknown_outputs", unknown, "%d")


if __name__ == "__main__":
    main(bench)
