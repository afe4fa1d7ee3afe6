"""Phase margin arithmetic of the loop bench"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from loopmath import open_loop_gain, phase_margin

FREQ = np.logspace(3, 10, 4000)


def type2(freq, crossover, margin_deg, delay=0.0):
    """K (1 + s/wz) / s^2 with its zero placed for a given margin at a given crossover."""
    s = 2j * np.pi * freq
    wc = 2 * np.pi * crossover
    wz = wc / np.tan(np.radians(margin_deg))
    k = wc ** 2 / np.hypot(1, wc / wz)
    return k * (1 + s / wz) / s ** 2 * np.exp(-s * delay)


def test_known_margin_and_crossover():
    print("checking a 60 degree loop at 5 MHz")
    margin, crossover = phase_margin(FREQ, type2(FREQ, 5e6, 60.0))
    assert margin == pytest.approx(60.0, abs=0.1)
    assert crossover == pytest.approx(5e6, rel=0.005)


def test_delay_lowers_margin_by_its_phase():
    print("checking that 2 ns of delay costs 3.6 degrees at 5 MHz")
    margin, _ = phase_margin(FREQ, type2(FREQ, 5e6, 60.0, delay=2e-9))
    assert margin == pytest.approx(60.0 - 360 * 5e6 * 2e-9, abs=0.1)


def test_composed_gain_matches_textbook_loop():
    print("checking Icp Kvco (1 + sRC) / (s^2 C) against the composed gain")
    icp, kvco, r, c = 20e-6, 800e6, 3e3, 25e-12
    s = 2j * np.pi * FREQ
    z = r + 1 / (s * c)
    margin, crossover = phase_margin(FREQ, open_loop_gain(FREQ, icp, z, 1.0, kvco, 0.0))
    k, tau = icp * kvco / c, r * c
    wc = np.sqrt((k ** 2 * tau ** 2 + np.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    assert crossover == pytest.approx(wc / (2 * np.pi), rel=0.005)
    assert margin == pytest.approx(np.degrees(np.arctan(wc * r * c)), abs=0.1)


def test_double_gain_is_detected():
    print("checking that twice the gain moves the crossover")
    _, single = phase_margin(FREQ, type2(FREQ, 5e6, 60.0))
    _, double = phase_margin(FREQ, 2 * type2(FREQ, 5e6, 60.0))
    assert double / single > 1.4


def test_garbled_input_fails():
    print("checking that garbled input is refused")
    gain = type2(FREQ, 5e6, 60.0)
    with pytest.raises(ValueError):
        phase_margin(FREQ, np.where(FREQ > 1e7, np.nan, gain))
    with pytest.raises(ValueError):
        phase_margin(FREQ[::-1], gain)
    with pytest.raises(ValueError):
        phase_margin(FREQ[:-5], gain)
    with pytest.raises(ValueError):
        phase_margin(FREQ, gain * 1e-9)
    with pytest.raises(ValueError):
        phase_margin(FREQ, gain * 1e12)


def test_worst_margin_takes_the_smaller_gear_in_either_order():
    print("checking the worse of two gears")
    from loopmath import worst_margin
    assert worst_margin([52.0, 31.5]) == 31.5
    assert worst_margin([31.5, 52.0]) == 31.5


def test_worst_margin_rejects_a_missing_gear():
    from loopmath import worst_margin
    with pytest.raises(ValueError):
        worst_margin([])
    with pytest.raises(ValueError):
        worst_margin([48.0, float("nan")])


def test_pump_mismatch_in_percent_of_the_mean():
    print("checking the pump mismatch of 2.0 and 1.8 uA")
    from loopmath import mismatch_pct
    assert mismatch_pct(2.0, 1.8) == pytest.approx(10.526, abs=0.01)
    assert mismatch_pct(1.8, 2.0) == pytest.approx(10.526, abs=0.01)
    assert mismatch_pct(2.24, 1.77) == pytest.approx(23.44, abs=0.05)


def test_pump_mismatch_rejects_a_dead_half():
    from loopmath import mismatch_pct
    for up, down in ((0.0, 2.0), (2.0, -1.0), (float("nan"), 2.0)):
        with pytest.raises(ValueError):
            mismatch_pct(up, down)
