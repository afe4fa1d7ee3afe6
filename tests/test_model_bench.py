import numpy as np
import pytest

import modelruns
from spicerun import SimulationError

PERIOD = modelruns.PERIOD
STEP = PERIOD / 16
VDD = 1.8


def ramp_edges(time_s, rises_s, edge_s=100e-12, width_s=1e-9):
    """A 0 to VDD pulse train whose 50% rising crossings sit at rises_s."""
    wave = np.zeros_like(time_s)
    for rise in rises_s:
        up = np.clip((time_s - rise) / edge_s + 0.5, 0.0, 1.0)
        down = np.clip((time_s - rise - width_s) / edge_s + 0.5, 0.0, 1.0)
        wave += up - down
    return VDD * wave


# Crossing tables

def crossing_table(cycles=4, start=150e-12, skew=None, drift_per_cycle=0.0):
    skew = np.zeros(16) if skew is None else np.asarray(skew)
    ideal = start + STEP * np.arange(16) + skew
    table = np.array([ideal + drift_per_cycle * n for n in range(cycles)])
    # wrap as locked_delays gives them, each within one period after its REF edge
    return np.mod(table, PERIOD), ideal


def test_unwrap_restores_ring_order():
    table, ideal = crossing_table(start=2.9e-9)
    print("wrapped first row (ns): %s" % np.round(table[0] * 1e9, 3))
    mean, drift = modelruns.unwrapped_crossings(table)
    assert np.allclose(mean, ideal, atol=1e-15)
    assert np.all(np.diff(mean) > 0)
    assert drift < 1e-15


def test_unwrap_keeps_a_known_skew_and_its_sign():
    skew = np.zeros(16)
    skew[5] = 20e-12
    skew[11] = -30e-12
    table, ideal = crossing_table(skew=skew)
    mean, _ = modelruns.unwrapped_crossings(table)
    print("PH5 %.2f ps, PH11 %.2f ps against even steps" % ((mean[5] - 150e-12 - 5 * STEP) * 1e12,
                                                             (mean[11] - 150e-12 - 11 * STEP) * 1e12))
    assert mean[5] - (150e-12 + 5 * STEP) == pytest.approx(20e-12, abs=1e-16)
    assert mean[11] - (150e-12 + 11 * STEP) == pytest.approx(-30e-12, abs=1e-16)


def test_unwrap_reports_drift():
    table, _ = crossing_table(cycles=5, drift_per_cycle=0.5e-12)
    _, drift = modelruns.unwrapped_crossings(table)
    assert drift == pytest.approx(2e-12, abs=1e-16)


@pytest.mark.parametrize("table", [np.zeros((1, 16)), np.zeros((4, 15)), np.full((4, 16), np.nan)])
def test_unwrap_rejects_a_garbled_table(table):
    with pytest.raises(SimulationError):
        modelruns.unwrapped_crossings(table)


def test_unwrap_rejects_phases_out_of_order():
    table, _ = crossing_table()
    table[:, [3, 4]] = table[:, [4, 3]]
    with pytest.raises(SimulationError):
        modelruns.unwrapped_crossings(table)


# Edge delays

def test_edge_delay_measures_from_the_first_edge_after():
    time_s = np.arange(0, 20e-9, 1e-12)
    start = ramp_edges(time_s, [2e-9, 10e-9])
    end = ramp_edges(time_s, [2.6e-9, 10.35e-9])
    delay = modelruns.edge_delay(time_s, start, end, VDD / 2, 5e-9)
    print("STOP to SCK: %.2f ps" % (delay * 1e12))
    assert delay == pytest.approx(350e-12, abs=1e-13)


def test_edge_delay_fails_without_a_response():
    time_s = np.arange(0, 20e-9, 1e-12)
    start = ramp_edges(time_s, [10e-9])
    end = ramp_edges(time_s, [3e-9])
    with pytest.raises(SimulationError):
        modelruns.edge_delay(time_s, start, end, VDD / 2, 5e-9)
    with pytest.raises(SimulationError):
        modelruns.edge_delay(time_s, end, start, VDD / 2, 12e-9)


def clock_case(delay_s, cycles=5, crossing_s=0.7e-9):
    time_s = np.arange(0, (cycles + 1) * PERIOD, 1e-12)
    difference = 0.6 * np.sin(2 * np.pi * (time_s - crossing_s) / PERIOD)
    clock = ramp_edges(time_s, crossing_s + delay_s + PERIOD * np.arange(cycles + 1))
    return time_s, difference, clock


@pytest.mark.parametrize("delay_s", [180e-12, 420e-12])
def test_clock_delay_after_the_rising_crossing(delay_s):
    time_s, difference, clock = clock_case(delay_s)
    mean, spread = modelruns.clock_delay(time_s, difference, clock, VDD / 2, 0.5e-9, 4.5 * PERIOD)
    print("CK0 after PH0 - PH8: %.2f ps, spread %.3f ps" % (mean * 1e12, spread * 1e12))
    assert mean == pytest.approx(delay_s, abs=0.2e-12)
    assert spread < 0.1e-12


def test_clock_delay_ignores_the_falling_crossing():
    # a clock on the falling crossing lies half a period after the rising one
    time_s, difference, clock = clock_case(PERIOD / 2 + 200e-12)
    mean, _ = modelruns.clock_delay(time_s, difference, clock, VDD / 2, 0.5e-9, 4.5 * PERIOD)
    assert mean == pytest.approx(PERIOD / 2 + 200e-12, abs=0.2e-12)


def test_clock_delay_fails_without_a_clock():
    time_s, difference, _ = clock_case(200e-12)
    with pytest.raises(SimulationError):
        modelruns.clock_delay(time_s, difference, np.zeros_like(time_s), VDD / 2, 0.5e-9, 4.5 * PERIOD)


# Resistor noise

def test_resistor_noise_ratio_of_a_thermal_resistor():
    freq = np.logspace(3, 6, 31)
    resistance = 4000.0
    density = np.full_like(freq, np.sqrt(4 * modelruns.BOLTZMANN * 298.15 * resistance))
    ratio = modelruns.resistor_noise_ratio(freq, density, resistance, 25.0)
    print("thermal resistor: %.4f of 4kTR" % ratio)
    assert ratio == pytest.approx(1.0, abs=1e-6)

    # a resistor with half the noise power, or read at the wrong temperature, is off
    assert modelruns.resistor_noise_ratio(freq, density / np.sqrt(2), resistance, 25.0) == pytest.approx(0.5, abs=1e-6)
    assert modelruns.resistor_noise_ratio(freq, density, resistance, 105.0) == pytest.approx(298.15 / 378.15, abs=1e-6)


def test_resistor_noise_ratio_of_a_silent_resistor_is_zero():
    freq = np.logspace(3, 6, 31)
    assert modelruns.resistor_noise_ratio(freq, np.zeros_like(freq), 4000.0, 25.0) == 0.0


def test_resistor_noise_ratio_fails_outside_its_band():
    freq = np.logspace(7, 9, 21)
    with pytest.raises(SimulationError):
        modelruns.resistor_noise_ratio(freq, np.ones_like(freq), 4000.0, 25.0)
    with pytest.raises(SimulationError):
        modelruns.resistor_noise_ratio(np.logspace(3, 6, 31), np.full(31, np.nan), 4000.0, 25.0)


# Window data

def test_window_vectors_form_the_differences():
    time_s = np.linspace(0, 1e-9, 5)
    waves = {"time": time_s}
    for name in modelruns.WINDOW_NODES:
        waves["v(%s)" % name] = np.zeros_like(time_s)
    for k in range(16):
        waves["v(xana.ph%d)" % k] = np.full_like(time_s, 0.1 * k)
    _, _, phases = modelruns.window_vectors(waves)
    assert phases[3] == pytest.approx(np.full(5, -0.8))
    assert phases[11] == pytest.approx(np.full(5, 0.8))


def test_window_vectors_fail_on_a_missing_phase():
    waves = {"time": np.zeros(3)}
    for name in modelruns.WINDOW_NODES:
        waves["v(%s)" % name] = np.zeros(3)
    del waves["v(xana.ph7)"]
    with pytest.raises(SimulationError):
        modelruns.window_vectors(waves)


def test_csv_files(tmp_path):
    modelruns.write_crossings(tmp_path / "crossings.csv", np.arange(16) * 1e-12, np.arange(16) * 2e-12)
    lines = (tmp_path / "crossings.csv").read_text().splitlines()
    assert lines[0] == "phase,model_ps,macro_ps"
    assert lines[4] == "3,3.0000,6.0000"
    histogram = np.arange(8192)
    modelruns.write_density(tmp_path / "density.csv", histogram, np.zeros(8192), np.ones(8192))
    lines = (tmp_path / "density.csv").read_text().splitlines()
    assert len(lines) == 8193
    assert lines[0] == "code,hits,dnl_lsb,inl_lsb"
    assert lines[-1] == "8191,8191,0.000000,1.000000"


# Sampling instant

def levels(values):
    return {"sq%d_v" % k: value for k, value in enumerate(values)}


def test_crossing_first_reads_all_high_all_low_and_split():
    print("eight samplers high, low and split")
    assert modelruns.crossing_first(levels([1.7] * 8), VDD) is True
    assert modelruns.crossing_first(levels([0.05] * 8), VDD) is False
    assert modelruns.crossing_first(levels([1.7] * 4 + [0.05] * 4), VDD) is None


def test_crossing_first_fails_on_a_missing_sampler():
    figures = levels([1.7] * 8)
    del figures["sq5_v"]
    with pytest.raises(SimulationError):
        modelruns.crossing_first(figures, VDD)


def test_aperture_inputs_have_the_given_slope_and_crossing():
    env = {"vdd": VDD}
    body = modelruns.aperture_body(env, 0.9, 10e9, 2.3)

    def ramp(name):
        line = next(l for l in body.splitlines() if l.startswith(name + " "))
        points = [float(x.rstrip("n")) for x in line.split("pwl(")[1].rstrip(")").split()]
        return (points[2], points[3]), (points[4], points[5])

    (t1, v1), (t2, v2) = ramp("vinp")
    (_, w1), (_, w2) = ramp("vinn")
    print("INP ramp from %.4f ns to %.4f ns" % (t1, t2))
    assert 0.5 * (t1 + t2) == pytest.approx(2.3, abs=1e-4)
    difference = ((v2 - v1) - (w2 - w1)) / (t2 - t1)
    print("INP - INN slope %.3f V/ns" % difference)
    assert difference == pytest.approx(10.0, rel=1e-3)


def test_aperture_phases_are_driven_by_ring_stages_not_sources():
    body = modelruns.aperture_body({"vdd": VDD}, 0.9, 10e9, 2.3)
    for k in range(16):
        assert not any(l.split()[1:2] == ["ph%d" % k] for l in body.splitlines() if l.lower().startswith(("v", "r"))), k
    drivers = [l for l in body.splitlines() if l.startswith("xdrive")]
    print("%d driving stages" % len(drivers))
    assert len(drivers) == 8 and all(l.endswith("ramtof_ring_stage") for l in drivers)


def test_node_crossing_needs_every_pair():
    figures = {"cross%d_s" % k: 2.3e-9 + k * 1e-13 for k in range(8)}
    assert modelruns.node_crossing(figures) == pytest.approx(2.30035e-9)
    del figures["cross3_s"]
    with pytest.raises(SimulationError):
        modelruns.node_crossing(figures)


def test_receiver_decks_start_idle():
    aperture = modelruns.aperture_body({"vdd": VDD}, 0.9, 10e9, 2.3)
    assert ".ic v(xstop.firen)=%.4f v(xstop.dis)=0" % VDD in aperture.splitlines()
    window = modelruns.window_body({"vdd": VDD, "corner": "tt_1v80_25"}, 0.9)
    assert ".ic v(xana.xstop.firen)=%.4f v(xana.xstop.dis)=0" % VDD in window.splitlines()
