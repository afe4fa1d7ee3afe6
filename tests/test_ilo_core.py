import numpy as np
import pytest

import ilo_core
from spicerun import SimulationError


def write_wave(path, period_s, stop_s=ilo_core.STOP, drift=0.0):
    """A PH0-PH8 difference with the given period, optionally slowing down."""
    time_s = np.arange(0, stop_s, 5e-12)
    phase = 2 * np.pi * time_s / period_s * (1 - drift * time_s / stop_s)
    np.savetxt(path, np.column_stack([time_s, 1.6 * np.sin(phase)]))
    return path


def test_period_of_a_steady_ring(tmp_path):
    path = write_wave(tmp_path / "free.txt", 3.2e-9)
    assert ilo_core.period(path) == pytest.approx(3.2e-9, rel=1e-3)


def test_slow_ring_is_told_from_a_fast_one(tmp_path):
    slow = ilo_core.period(write_wave(tmp_path / "slow.txt", 3.6e-9))
    fast = ilo_core.period(write_wave(tmp_path / "fast.txt", 1.8e-9))
    assert slow / fast == pytest.approx(2.0, rel=1e-3)


def test_stopped_ring_gives_no_figure(tmp_path):
    path = write_wave(tmp_path / "free.txt", 40e-9)
    with pytest.raises(SimulationError, match="not running"):
        ilo_core.period(path)


def test_drifting_ring_gives_no_figure(tmp_path):
    path = write_wave(tmp_path / "free.txt", 3.0e-9, drift=0.05)
    with pytest.raises(SimulationError, match="still move"):
        ilo_core.period(path)


def test_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(SimulationError):
        ilo_core.period(tmp_path / "free.txt")
    (tmp_path / "bad.txt").write_text("1 2 3\n4 5\n")
    with pytest.raises((SimulationError, ValueError)):
        ilo_core.period(tmp_path / "bad.txt")


def test_reset_state_pins_every_phase():
    line = ilo_core.reset_state(1.62)
    assert line.startswith(".ic ")
    values = dict(item.split("=") for item in line.split()[1:])
    assert len(values) == 16
    assert all(float(values["v(p%d)" % k]) == 0 for k in range(8))
    assert all(float(values["v(p%d)" % k]) == 1.62 for k in range(8, 16))


def write_pickoff(path, low_v, vdd=1.62, period_s=4e-9):
    """CK0 and CK8 in antiphase between low_v and VDD, with X and Y as their complements."""
    time_s = np.arange(0, ilo_core.STOP, 5e-12)
    high = (time_s % period_s) < period_s / 2
    ck0 = np.where(high, vdd, low_v)
    ck8 = np.where(high, low_v, vdd)
    columns = [time_s, ck0, time_s, ck8, time_s, vdd - ck0, time_s, vdd - ck8]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_full_pickoff_swing_falls_short_by_nothing(tmp_path):
    shortfall, x_high, y_high = ilo_core.pickoff_swing(write_pickoff(tmp_path / "pickoff.txt", 0.0), 1.62)
    assert shortfall == pytest.approx(0.0)
    assert x_high == pytest.approx(1.62)


def test_clock_that_stays_off_the_rail_falls_short(tmp_path):
    shortfall, _, _ = ilo_core.pickoff_swing(write_pickoff(tmp_path / "pickoff.txt", 0.27), 1.62)
    assert shortfall == pytest.approx(100 * 0.27 / 1.62, rel=1e-3)


def test_clock_that_never_crosses_falls_short_over_the_window(tmp_path):
    shortfall, _, _ = ilo_core.pickoff_swing(write_pickoff(tmp_path / "pickoff.txt", 0.9), 1.62)
    assert shortfall == pytest.approx(100 * 0.9 / 1.62, rel=1e-3)
