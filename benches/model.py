"""Error model from block runs at one corner"""
import sys

import numpy as np

import fine
import finephase
import modelruns
import ringsearch
import routed
from macro_netlist import lock_phase_ok
from spicerun import ROOT, SimulationError, deck, main, report, run

sys.path.insert(0, str(ROOT / "model"))
import ramtof_model as model  # noqa: E402

PERIOD = finephase.PERIOD
STOPS_PER_CODE = 64
PRECISION_STOPS = 131072
DENSITY_SEED = 1
PRECISION_SEED = 2


def locked_rings(env):
    """Replica search and the injected run of the fine bench, without mismatch."""
    print("%s: searching the replica bias, then the injected run" % env["corner"], flush=True)
    figures, delays, slopes = fine.locked_run(env, "* model rings, main and replica")
    crossing, drift = modelruns.unwrapped_crossings(delays)
    report("lock_drift_ps", drift * 1e12, "%.3f")
    if drift > finephase.DRIFT_LIMIT:
        raise SimulationError("PH delay drifts by %.2f ps over %d cycles, the rings are not locked"
                              % (drift * 1e12, len(delays)))
    return figures["vctrl_v"], figures["search_steps"], crossing, slopes, delays


def stage_noise(env, vctrl):
    """Integrated output noise of one ring stage at its crossing, in volts rms."""
    text = deck(env, "* model ring stage noise", modelruns.stage_noise_body(env, vctrl))
    header = open(env["header"]).read()
    # KLU gives wrong .noise results, so the noise decks keep the default solver
    if "klu" in text.lower() or "klu" in header.lower():
        raise SimulationError("the noise deck would run with KLU")
    figures = run(env, "stage_noise", text)
    for name in ("trip_v", "output_v", "output_split_v"):
        if name not in figures:
            raise SimulationError("%s missing from the stage noise run" % name)
    if abs(figures["output_split_v"]) > 1e-3 or abs(figures["output_v"] - figures["trip_v"]) > 5e-3:
        raise SimulationError("the stage is not at its crossing: outputs %.4f V apart, %.4f V against %.4f V"
                              % (figures["output_split_v"], figures["output_v"], figures["trip_v"]))
    report("stage_trip_v", figures["trip_v"], "%.4f")
    freq, density = model.read_noise_spectrum(env["dir"] / "stage_noise.txt")
    return model.integrate_noise(freq, density, modelruns.NOISE_LOW_HZ, modelruns.NOISE_HIGH_HZ)


def check_resistor_noise(env):
    """Fail when the kit's poly resistor is silent in .noise."""
    figures = run(env, "resistor_noise", deck(env, "* res_high_po noise", modelruns.resistor_noise_body()))
    if "resistor_ohm" not in figures:
        raise SimulationError("resistor noise run printed no resistance")
    freq, density = model.read_noise_spectrum(env["dir"] / "resistor_noise.txt")
    ratio = modelruns.resistor_noise_ratio(freq, density, figures["resistor_ohm"], env["temp"])
    report("resistor_noise_ratio", ratio, "%.4f")
    if abs(ratio - 1) > modelruns.RESISTOR_TOLERANCE:
        raise SimulationError("res_high_po gives %.2f of 4kTR in .noise" % ratio)


def macro_window(env, vctrl):
    """Crossings and counter timing of the whole analog macro with the filter held at vctrl."""
    print("%s: whole-macro window at VCTRL %.5f V" % (env["corner"], vctrl), flush=True)
    figures = run(env, "window", deck(env, "* model whole-macro window", modelruns.window_body(env, vctrl),
                                      parents=["ramtof_loop", "ramtof_analog"]))
    report("window_wall_s", figures["_wall_s"], "%.1f")
    waves = model.read_raw(env["dir"] / "window.raw")
    time_s, ref, phases = modelruns.window_vectors(waves)
    vdd = env["vdd"]
    half = vdd / 2

    # Check the main ring's lock before taking anything from it
    polarity = lock_phase_ok(env["dir"] / "lockphase.txt", vdd)
    report("window_lock_phase_ok", polarity, "%d")
    if polarity != 1:
        raise SimulationError("main ring locked in the wrong polarity")
    start, stop = modelruns.MEASURE_FROM_NS * 1e-9, modelruns.MEASURE_TO_NS * 1e-9
    delays, _ = finephase.locked_delays(time_s, ref, phases, vdd, start, stop)
    crossing, drift = modelruns.unwrapped_crossings(delays)
    report("window_drift_ps", drift * 1e12, "%.3f")
    if drift > finephase.DRIFT_LIMIT:
        raise SimulationError("window PH delay drifts by %.2f ps over %d cycles, the main ring is not locked"
                              % (drift * 1e12, len(delays)))

    # Time the counter clocks and the stop path
    ck0, ck0_spread = modelruns.clock_delay(time_s, phases[0], waves["v(ck0_b)"], half, start, stop)
    ck8, ck8_spread = modelruns.clock_delay(time_s, phases[8], waves["v(ck8_b)"], half, start, stop)
    after = stop
    sample = modelruns.edge_delay(time_s, waves["v(stop)"], waves["v(xana.sck)"], half, after)
    # The counts are captured at the end of the stop pulse
    capture = modelruns.edge_delay(time_s, waves["v(stop)"], waves["v(sckl_b)"], half, after, end_rising=False)
    for name, value in (("ck0_delay_ps", ck0), ("ck8_delay_ps", ck8), ("ck0_spread_ps", ck0_spread),
                        ("ck8_spread_ps", ck8_spread), ("sample_delay_ps", sample),
                        ("capture_delay_ps", capture)):
        report(name, value * 1e12, "%.2f")

    # Add the routed logic's clock trees and count-to-capture paths behind the logic's input pins
    paths = {name: value * 1e-9 for name, value in routed.counter_paths_ns(env["corner"]).items()}
    for name, value in paths.items():
        report("routed_%s_ps" % name, value * 1e12, "%.2f")
    timing = model.CounterTiming(sample_delay_s=sample, capture_delay_s=capture + paths["sckl_tree"],
                                 ck0_delay_s=ck0 + paths["ck0_tree"], ck8_delay_s=ck8 + paths["ck8_tree"],
                                 clock_to_q_s=paths["count_to_setup"])
    return crossing, timing


def sampling_instant(env, vctrl, slope):
    """STOP pin to the samplers' effective sampling instant: the time at which a crossing of the
    driven phase nodes turns from read as early to read as late, found by bisection on the
    crossing time of the driving stages' inputs.

    A StrongARM decides later than its clock's 50% crossing, by more at slow corners, so the
    clock edge alone would misplace the fine boundaries against the counters.
    """
    print("%s: sampling instant, %d bisection runs" % (env["corner"], modelruns.APERTURE_STEPS + 2), flush=True)

    def attempt(name, cross):
        figures = run(env, name, deck(env, "* model sampling instant",
                                      modelruns.aperture_body(env, vctrl, slope, cross)), log=False)
        if "stop_at_s" not in figures:
            raise SimulationError("aperture run printed no STOP crossing")
        node = modelruns.node_crossing(figures) - figures["stop_at_s"]
        return modelruns.crossing_first(figures, env["vdd"]), node

    early, late = (modelruns.APERTURE_STOP_NS + span for span in modelruns.APERTURE_SPAN_NS)
    first_early, node_early = attempt("aperture_early", early)
    first_late, node_late = attempt("aperture_late", late)
    if first_early is not True or first_late is not False:
        raise SimulationError("the samplers do not resolve a crossing at the ends of the search span")
    for step in range(modelruns.APERTURE_STEPS):
        middle = 0.5 * (early + late)
        first, node = attempt("aperture_%d" % step, middle)
        if first is None:
            return node
        if first:
            early, node_early = middle, node
        else:
            late, node_late = middle, node
    return 0.5 * (node_early + node_late)


def bench(env):
    if env["seed"]:
        raise SimulationError("the model's block runs take no mismatch sample (seed %d)" % env["seed"])

    # Read the routed delays before the long runs, so a missing corner stops the bench at once
    routed.counter_paths_ns(env["corner"])
    try:
        evaluate(env)
    except model.ModelInputError as error:
        raise SimulationError("model input: %s" % error)


def evaluate(env):
    vctrl, steps, crossing, slopes, delays = locked_rings(env)

    print("%s: sampler offsets" % env["corner"], flush=True)
    offsets, _ = fine.sampler_offsets(env)
    report("sampler_offset_max_mv", np.abs(offsets).max() * 1e3, "%.2f")

    print("%s: stage noise at VCTRL %.5f V" % (env["corner"], vctrl), flush=True)
    check_resistor_noise(env)
    noise = stage_noise(env, vctrl)
    slope = float(np.mean(slopes))
    jitter = model.stage_jitter(noise, slope)
    report("stage_noise_uv", noise * 1e6, "%.2f")
    report("crossing_slope_v_per_ns", slope * 1e-9, "%.3f")

    macro_crossing, timing = macro_window(env, vctrl)
    clock_sample = timing.sample_delay_s
    timing.sample_delay_s = sampling_instant(env, vctrl, slope)
    report("sampling_instant_ps", timing.sample_delay_s * 1e12, "%.2f")
    report("aperture_after_sck_ps", (timing.sample_delay_s - clock_sample) * 1e12, "%.2f")

    # Model at this corner
    print("%s: code density over the whole range; the stage jitter is an estimate from .noise of one "
          "ring stage at its crossing, because ngspice has no periodic noise analysis" % env["corner"], flush=True)
    stage = model.FineStage(crossing_s=crossing, slope_v_per_s=slopes, offset_v=offsets, stage_jitter_s=jitter)
    histogram = model.code_density(stage, timing, stops_per_code=STOPS_PER_CODE, seed=DENSITY_SEED)
    dnl, inl = model.dnl_inl(histogram)
    fine_figures = finephase.phase_figures(delays, slopes, offsets)
    modelruns.write_density(env["dir"] / "density.csv", histogram, dnl, inl)
    modelruns.write_crossings(env["dir"] / "crossings.csv", crossing, macro_crossing)

    report("dnl_lsb", np.abs(dnl).max(), "%.4f")
    report("inl_lsb", np.abs(inl).max(), "%.4f")
    report("crossing_error_ps", model.crossing_error(crossing, macro_crossing) * 1e12, "%.3f")
    report("precision_ps", model.precision(stage, timing, stops=PRECISION_STOPS, seed=PRECISION_SEED) * 1e12, "%.3f")
    report("fine_dnl_lsb", fine_figures["dnl_lsb"], "%.4f")
    report("t_inj_ps", crossing[0] * 1e12, "%.2f")
    report("stage_jitter_fs", jitter * 1e15, "%.1f")
    report("capture_margin_ns", model.capture_margin(stage, timing) * 1e9, "%.4f")


if __name__ == "__main__":
    main(bench)
