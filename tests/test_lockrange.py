import numpy as np
import pytest

import lockrange
from spicerun import SimulationError

VDD = 1.8


def write_run(folder, name, offset, delay_s, slip_ps_per_cycle=0.0):
    """REF and a PH0-PH8 difference crossing upwards delay_s after each REF edge."""
    period = lockrange.PERIOD / (1 + offset)
    time_s = np.arange(0, lockrange.REF_CYCLES * period + 1.5e-9, 2e-12)
    ref = np.where(((time_s - 1e-9) % period) < period / 2, VDD, 0.0)
    ref[time_s < 1e-9] = 0.0
    cycle = np.floor((time_s - 1e-9) / period)
    shift = delay_s + cycle * slip_ps_per_cycle * 1e-12
    phase = np.sin(2 * np.pi * (time_s - 1e-9 - shift) / period)
    np.savetxt(folder / (name + ".txt"), np.column_stack([time_s, ref, time_s, phase]))
    return period


def test_locked_ring_has_no_drift_and_its_phase(tmp_path):
    env = {"dir": tmp_path, "vdd": VDD}
    write_run(tmp_path, "minus3", -0.03, 0.18e-9)
    spread, phase = lockrange.drift(env, "minus3", -0.03)
    assert spread < lockrange.LIMIT_PS
    assert phase == pytest.approx(180.0, abs=5.0)


def test_phase_before_ref_is_negative(tmp_path):
    env = {"dir": tmp_path, "vdd": VDD}
    period = write_run(tmp_path, "plus3", 0.03, -0.3e-9)
    spread, phase = lockrange.drift(env, "plus3", 0.03)
    assert phase == pytest.approx(-300.0, abs=5.0)


def test_wrong_lock_polarity_sits_half_a_period_away(tmp_path):
    env = {"dir": tmp_path, "vdd": VDD}
    write_run(tmp_path, "minus3", -0.03, 2.1e-9)
    spread, phase = lockrange.drift(env, "minus3", -0.03)
    assert spread < lockrange.LIMIT_PS
    assert abs(phase) > lockrange.PHASE_LIMIT_PS


def test_slipping_ring_shows_drift(tmp_path):
    env = {"dir": tmp_path, "vdd": VDD}
    write_run(tmp_path, "plus3", 0.03, 0.2e-9, slip_ps_per_cycle=20.0)
    spread, _ = lockrange.drift(env, "plus3", 0.03)
    assert spread > 100.0


def test_missing_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        lockrange.drift({"dir": tmp_path, "vdd": VDD}, "minus3", -0.03)
