import functools
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

import finephase
import ramtof_model as model
from ramtof_model import LSB, PERIOD, CODES, ModelInputError

CASES = Path(__file__).resolve().parent / "cases"
T_INJ = 0.3e-9
SLOPE = 0.9e9
# Counters change 1 ns away from every capture window of their codes
TIMING = dict(sample_delay_s=0.5e-9, capture_delay_s=1.7e-9, ck0_delay_s=0.3e-9, ck8_delay_s=0.3e-9,
              clock_to_q_s=0.4e-9)
FINE_STOPS = 256


def stage(skew_s=None, error=0.0, offsets_v=None, slopes=None, jitter_s=0.0):
    """Phase set with PH k at T_INJ + k LSB (1 + error) + skew_k after REF."""
    skew_s = np.zeros(16) if skew_s is None else skew_s
    crossings = T_INJ + np.arange(16) * LSB * (1 + error) + skew_s
    slopes = np.full(16, SLOPE) if slopes is None else slopes
    offsets_v = np.zeros(16) if offsets_v is None else offsets_v
    return model.FineStage(crossings, slopes, offsets_v, jitter_s)


def timing(**changes):
    return model.CounterTiming(**dict(TIMING, **changes))


def figures(fine, stops_per_code=FINE_STOPS):
    histogram = model.code_density(fine, timing(), stops_per_code=stops_per_code)
    return model.dnl_inl(histogram)


@functools.lru_cache
def one_late(skew_s):
    skew = np.zeros(16)
    skew[5] = skew_s
    dnl, inl = figures(stage(skew))
    print("PH5 skew %+.0f ps: DNL of codes 4 and 5 %+.4f %+.4f LSB" % (skew_s * 1e12, dnl[4], dnl[5]))
    return dnl


# Code density

def test_ideal_converter_has_no_error():
    dnl, inl = figures(stage(), stops_per_code=64)
    result = model.precision(stage(), timing())
    print("ideal: DNL %.2g, INL %.2g LSB, precision %.3f ps" % (abs(dnl).max(), abs(inl).max(), result * 1e12))
    assert abs(dnl).max() < 1e-12
    assert abs(inl).max() < 1e-9
    assert result == pytest.approx(LSB / np.sqrt(12), abs=0.02e-12)


@pytest.mark.parametrize("skew_s, sign", [(25e-12, 1), (-25e-12, -1)])
def test_one_phase_off_gives_known_dnl_in_both_orders(skew_s, sign):
    dnl = one_late(skew_s)
    expected = np.zeros(16)
    expected[4], expected[5] = 0.1 * sign, -0.1 * sign
    # The grid resolves a code's width to one stop
    assert np.allclose(dnl, np.tile(expected, CODES // 16), atol=1.0 / FINE_STOPS)


def test_doubled_skew_doubles_dnl_and_is_caught():
    single, double = one_late(25e-12), one_late(50e-12)
    assert double[4] == pytest.approx(2 * single[4], abs=2.0 / FINE_STOPS)
    assert abs(double[4] - 0.1) > 0.09


def test_swapped_sign_is_caught():
    late, early = one_late(25e-12), one_late(-25e-12)
    assert late[4] > 0.09 and early[4] < -0.09
    assert not np.allclose(late, early, atol=0.1)


@pytest.mark.parametrize("error", [0.02, -0.02])
def test_ring_running_off_gives_known_inl(error):
    """A ring a fraction e slow makes steps 1 to 15 long by e and the injected step short by 15 e.

    The lower edge of code k is then late by e (k mod 16). A line fitted over 512 such sawtooth
    periods keeps their mean, 7.5 e, and a slope of only 21.25 / var(k) e a code, which moves the
    ends by 0.016 e, so INL is e (k mod 16 - 7.5) within 0.02 e and one stop of the grid.
    """
    dnl, inl = figures(stage(error=error))
    expected_dnl = np.tile(np.append(np.full(15, error), -15 * error), CODES // 16)
    expected_inl = np.tile(error * (np.arange(16) - 7.5), CODES // 16)
    print("e %+.2f: DNL of code 15 %+.4f, INL of codes 0 and 15 %+.4f %+.4f LSB"
          % (error, dnl[15], inl[0], inl[15]))
    assert np.allclose(dnl, expected_dnl, atol=1.0 / FINE_STOPS)
    assert np.allclose(inl, expected_inl, atol=0.02 * abs(error) + 1.0 / FINE_STOPS)
    assert abs(inl).max() == pytest.approx(7.5 * abs(error), abs=0.02 * abs(error) + 1.0 / FINE_STOPS)


def test_full_range_agrees_with_one_cycle():
    rng = np.random.default_rng(7)
    skew = rng.normal(0, 15e-12, 16)
    offsets = rng.normal(0, 0.02, 16)
    slopes = SLOPE * rng.uniform(0.8, 1.2, 16)
    fine = stage(skew, offsets_v=offsets, slopes=slopes)
    single = finephase.phase_figures(np.tile(fine.crossing_s, (3, 1)), slopes, offsets)
    dnl, inl = figures(fine)
    print("one cycle %s" % np.round(single["steps_lsb"], 3))
    print("full range DNL %.4f LSB against %.4f LSB in one cycle" % (abs(dnl).max(), single["dnl_lsb"]))
    assert np.allclose(dnl, np.tile(single["steps_lsb"], CODES // 16), atol=1.0 / FINE_STOPS)
    assert abs(dnl).max() == pytest.approx(single["dnl_lsb"], abs=1.0 / FINE_STOPS)


def test_sampler_offset_moves_its_decision_later():
    offsets = np.zeros(16)
    offsets[9] = 0.018
    fine = stage(offsets_v=offsets)
    delay = model.decision_times(fine)[9] - fine.crossing_s[9]
    dnl, inl = figures(fine)
    print("18 mV on sampler 9: %.1f ps later, DNL of codes 8 and 9 %+.4f %+.4f" % (delay * 1e12, dnl[8], dnl[9]))
    assert delay == pytest.approx(20e-12, rel=1e-9)
    assert dnl[8] == pytest.approx(0.08, abs=1.0 / FINE_STOPS)
    assert dnl[9] == pytest.approx(-0.08, abs=1.0 / FINE_STOPS)


# Jitter

def test_jitter_accumulates_from_injection():
    sigma = model.phase_jitter(stage(jitter_s=2e-12))
    print("phase jitter PH0 %.2f ps, PH15 %.2f ps" % (sigma[0] * 1e12, sigma[15] * 1e12))
    assert sigma[0] == pytest.approx(2e-12)
    assert sigma[15] == pytest.approx(8e-12)
    assert np.all(np.diff(sigma) > 0)


def test_jitter_adds_to_quantization_in_quadrature():
    """Independent Gaussian jitter on each decision adds its mean variance to LSB^2 / 12.

    The jitter term comes from the stops within a few sigma of a decision, so its estimate spreads
    by about sqrt(2.1 LSB sigma^3 / stops) in variance, 0.02 ps in the result for 2^20 stops at
    29 ps of mean jitter. A tolerance of 0.15 ps still catches sqrt(k) in place of sqrt(k + 1)
    (0.64 ps) and a doubled sigma (15 ps).
    """
    stage_jitter = 10e-12
    mean_variance = stage_jitter ** 2 * np.mean(np.arange(16) + 1.0)
    expected = np.sqrt(LSB ** 2 / 12 + mean_variance)
    result = model.precision(stage(jitter_s=stage_jitter), timing(), stops=1 << 20, seed=3)
    print("precision %.3f ps, expected %.3f ps for %.1f ps of mean jitter"
          % (result * 1e12, expected * 1e12, np.sqrt(mean_variance) * 1e12))
    assert result == pytest.approx(expected, abs=0.15e-12)


def test_jitter_runs_are_repeatable():
    fine = stage(jitter_s=10e-12)
    first = model.code_density(fine, timing(), stops_per_code=16, seed=5)
    second = model.code_density(fine, timing(), stops_per_code=16, seed=5)
    other = model.code_density(fine, timing(), stops_per_code=16, seed=6)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


# Decode and counters

def test_decode_follows_the_logic():
    """Majority of three, then the lowest k whose bit is 1 and next bit 0, else 0."""
    cases = {
        "0000000011111111": 7,
        "1111000000001111": 3,
        "0000000111101111": 8,
        "0000000000000000": 0,
        "0001000011111111": 7,
        "0000111100001111": 3,
    }
    for word, expected in cases.items():
        # the word is written SQ[15] first
        samples = np.array([[c == "1" for c in reversed(word)]])
        code = model.fine_code(samples)[0]
        print("SQ %s -> fine %d" % (word, code))
        assert code == expected


def test_stops_in_each_code_give_the_ideal_code():
    # Stops halfway through every code, where the ideal code is floor(t / LSB + offset)
    offset = (TIMING["sample_delay_s"] - T_INJ) / LSB
    stops = (np.arange(CODES) + 0.5 - offset) * LSB
    codes = model.convert(stops, stage(), timing())
    print("codes of the first stops: %s" % codes[:20])
    assert np.array_equal(codes, np.arange(CODES))


def test_capture_margin_of_the_nominal_timing():
    margin = model.capture_margin(stage(), timing())
    print("capture margin %.3f ns" % (margin * 1e9))
    assert margin == pytest.approx(1.0e-9, abs=1e-15)


@pytest.mark.parametrize("changes, expected", [(dict(ck0_delay_s=0.6e-9), 0.7e-9),
                                                (dict(ck8_delay_s=0.7e-9), 0.6e-9)])
def test_capture_margin_takes_the_worst_counter(changes, expected):
    margin = model.capture_margin(stage(), timing(**changes))
    print("%s: capture margin %.3f ns" % (changes, margin * 1e9))
    assert margin == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("name, changes, wrong", [
    ("counter A", dict(ck0_delay_s=TIMING["ck0_delay_s"] + 2e-9), {2, 3, 4, 5}),
    ("both counters", dict(clock_to_q_s=TIMING["clock_to_q_s"] + 2e-9), {2, 3, 4, 5, 10, 11, 12, 13}),
])
def test_late_counter_gives_negative_margin_and_coarse_errors(name, changes, wrong):
    """A count 2 ns late misses the captures of the first 1 ns of codes that select it."""
    late = timing(**changes)
    margin = model.capture_margin(stage(), late)
    offset = (TIMING["sample_delay_s"] - T_INJ) / LSB
    stops = (np.arange(CODES) + 0.5 - offset) * LSB
    error = np.mod(model.convert(stops, stage(), late) - np.arange(CODES) + CODES // 2, CODES) - CODES // 2
    missed = {int(k) for k in np.nonzero(error)[0] % 16}
    print("%s 2 ns late: margin %.3f ns, errors %s LSB in fine codes %s"
          % (name, margin * 1e9, sorted({int(e) for e in error}), sorted(missed)))
    assert margin == pytest.approx(-1.0e-9, abs=1e-15)
    assert {int(e) for e in error} == {-16, 0}
    assert missed == wrong


def test_whole_cycle_on_both_counters_only_moves_the_offset():
    shifted = timing(ck0_delay_s=TIMING["ck0_delay_s"] + PERIOD, ck8_delay_s=TIMING["ck8_delay_s"] + PERIOD)
    margin = model.capture_margin(stage(), shifted)
    stops = np.arange(1000) * 1.3713e-9
    moved = model.convert(stops, stage(), shifted) - model.convert(stops, stage(), timing())
    moved = {int(m) for m in np.mod(moved + CODES // 2, CODES) - CODES // 2}
    print("both counters a cycle late: margin %.3f ns, codes move by %s" % (margin * 1e9, sorted(moved)))
    assert margin == pytest.approx(1.0e-9, abs=1e-15)
    assert moved == {-16}


# Crossing agreement

@pytest.mark.parametrize("first, second", [(6e-12, -9e-12), (-9e-12, 6e-12)])
def test_crossing_error_picks_the_worst_in_both_orders(first, second):
    fine = stage()
    macro = fine.crossing_s.copy()
    macro[3] += first
    macro[12] += second
    result = model.crossing_error(fine.crossing_s, macro)
    print("differences %+.0f and %+.0f ps give %.2f ps" % (first * 1e12, second * 1e12, result * 1e12))
    assert result == pytest.approx(9e-12, abs=1e-18)
    assert model.crossing_error(macro, fine.crossing_s) == pytest.approx(9e-12, abs=1e-18)


def test_crossing_a_period_apart_is_the_same_crossing():
    fine = stage()
    macro = fine.crossing_s.copy()
    macro[0] += PERIOD + 4e-12
    assert model.crossing_error(fine.crossing_s, macro) == pytest.approx(4e-12, abs=1e-18)


# Inputs

def test_garbled_phase_set_fails():
    with pytest.raises(ModelInputError, match="not numbers"):
        stage(skew_s=np.where(np.arange(16) == 4, np.nan, 0.0))
    with pytest.raises(ModelInputError, match="ring order"):
        stage(skew_s=np.where(np.arange(16) == 4, 300e-12, 0.0))
    with pytest.raises(ModelInputError, match="slope"):
        stage(slopes=np.where(np.arange(16) == 2, -SLOPE, SLOPE))
    with pytest.raises(ModelInputError, match="shape"):
        model.FineStage(np.zeros(15), np.ones(15), np.zeros(15), 0.0)
    with pytest.raises(ModelInputError):
        model.dnl_inl(np.zeros(CODES))


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    """ASCII raw file and noise spectrum of tests/cases/model_rc.sp, written by ngspice here."""
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "model_rc.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print("running ngspice on model_rc.sp")
    result = subprocess.run(["ngspice", "-b", "model_rc.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_raw_file_reads_the_rc_step(rc_run):
    # A 1 V step with a 50 ps ramp at 0.1 ns through 1 kohm into 1 pF
    waves = model.read_raw(rc_run / "model_rc_step.raw")
    time_s, output = waves["time"], waves["v(b)"]
    after = time_s > 0.15e-9
    tau, ramp = 1e-9, 50e-12
    expected = 1 - tau / ramp * np.expm1(ramp / tau) * np.exp(-(time_s[after] - 0.1e-9) / tau)
    print("%d points, v(b) at 2 ns %.4f V, worst error %.2g V" % (len(time_s), output[-1], abs(output[after] - expected).max()))
    assert sorted(waves) == ["time", "v(a)", "v(b)"]
    assert len(time_s) == 56
    assert waves["v(a)"][-1] == 1.0
    assert np.allclose(output[after], expected, atol=1e-3)


def replace_last_value(text, new):
    """The raw file with the last value of its last point replaced."""
    lines = text.rstrip("\n").splitlines()
    lines[-1] = lines[-1].replace(lines[-1].split()[-1], new)
    return "\n".join(lines) + "\n"


def cut_copy(rc_run, tmp_path, edit):
    text = (rc_run / "model_rc_step.raw").read_text()
    path = tmp_path / "cut.raw"
    path.write_text(edit(text))
    return path


@pytest.mark.parametrize("name, edit, match", [
    ("last point cut inside a value", lambda t: t.rstrip("\n")[:-12], "cut short"),
    ("last point cut at a line end", lambda t: "\n".join(t.rstrip("\n").splitlines()[:-1]) + "\n", "holds"),
    ("last point dropped", lambda t: "\n".join(t.rstrip("\n").splitlines()[:-4]) + "\n", "holds"),
    ("a value that is not a number", lambda t: replace_last_value(t, "8.46719759x488113e-01"), "number"),
    ("a value of nan", lambda t: replace_last_value(t, "nan"), "number"),
    ("header without its point count", lambda t: t.replace("No. Points: 56\n", ""), "point count"),
    ("complex data", lambda t: t.replace("Flags: real", "Flags: complex"), "real"),
])
def test_damaged_raw_file_fails(rc_run, tmp_path, name, edit, match):
    print("raw file with %s" % name)
    with pytest.raises(ModelInputError, match=match):
        model.read_raw(cut_copy(rc_run, tmp_path, edit))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ModelInputError, match="missing"):
        model.read_raw(tmp_path / "none.raw")


# Noise

def test_noise_spectrum_of_the_rc_gives_kt_over_c(rc_run):
    # The output noise of the same RC at 27 C from 1 Hz to 1 THz at ten points a decade
    freq, density = model.read_noise_spectrum(rc_run / "model_rc_noise.txt")
    kt = 1.380649e-23 * 300.15
    for low, high in ((1.0, 1e12), (1e8, 3e8)):
        band = np.arctan(2 * np.pi * high * 1e-9) - np.arctan(2 * np.pi * low * 1e-9)
        expected = np.sqrt(kt / 1e-12 * 2 / np.pi * band)
        result = model.integrate_noise(freq, density, low, high)
        print("%.0e to %.0e Hz: %.3f uV, expected %.3f uV" % (low, high, result * 1e6, expected * 1e6))
        assert result == pytest.approx(expected, rel=0.005)


def test_white_and_flicker_noise_integrate_exactly():
    freq = np.logspace(3, 7, 9)
    white = model.integrate_noise(freq, np.full(9, 10e-9), 2e3, 5e6)
    flicker = model.integrate_noise(freq, 1e-6 / np.sqrt(freq), 1e3, 1e7)
    print("white %.4g V, flicker %.4g V" % (white, flicker))
    assert white == pytest.approx(10e-9 * np.sqrt(5e6 - 2e3), rel=1e-9)
    assert flicker == pytest.approx(1e-6 * np.sqrt(np.log(1e4)), rel=1e-9)
    with pytest.raises(ModelInputError, match="outside"):
        model.integrate_noise(freq, np.full(9, 10e-9), 10.0, 1e6)


def test_stage_jitter_refers_noise_to_time():
    jitter = model.stage_jitter(2e-3, 1e9)
    print("2 mV at 1 V/ns: %.2f ps" % (jitter * 1e12))
    assert jitter == pytest.approx(2e-12)
    with pytest.raises(ModelInputError):
        model.stage_jitter(2e-3, -1e9)


@pytest.mark.parametrize("name, text, match", [
    ("empty", "", "missing"),
    ("one point", "1.0e+00 4.0e-09\n", "too few"),
    ("three columns", "1.0e+00 4.0e-09\n2.0e+00 4.0e-09 1.0\n", "columns"),
    ("text", "1.0e+00 4.0e-09\n2.0e+00 noise\n", "number"),
    ("cut inside a line", "1.0e+00 4.0e-09\n2.0e+00 4.0e-0", "cut short"),
    ("falling frequency", "2.0e+00 4.0e-09\n1.0e+00 4.0e-09\n", "rising"),
])
def test_damaged_noise_spectrum_fails(tmp_path, name, text, match):
    print("noise spectrum %s" % name)
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ModelInputError, match=match):
        model.read_noise_spectrum(path)


def test_missing_noise_spectrum_fails(tmp_path):
    with pytest.raises(ModelInputError, match="missing"):
        model.read_noise_spectrum(tmp_path / "none.txt")


def test_full_range_density_cost():
    fine = stage(jitter_s=5e-12)
    start = time.process_time()
    histogram = model.code_density(fine, timing(), stops_per_code=64, seed=1)
    print("8192 codes x 64 stops with jitter: %.2f s of CPU" % (time.process_time() - start))
    assert histogram.sum() == CODES * 64
