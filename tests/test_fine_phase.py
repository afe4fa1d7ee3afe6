import numpy as np
import pytest

import finephase
from spicerun import SimulationError

VDD = 1.8
PERIOD = finephase.PERIOD
STEP = finephase.STEP
T_INJ = 150e-12
CYCLES = 6
START = 1e-9


def waves(skew_s=None, drift_s_per_cycle=0.0, swing=0.6):
    """REF and 16 phase differences whose rising crossings sit T_INJ + k STEP + skew_k after REF."""
    skew_s = np.zeros(16) if skew_s is None else np.asarray(skew_s)
    time_s = np.arange(0, START + (CYCLES + 1) * PERIOD, 1e-12)
    # REF with 100 ps edges, its rising crossings at START + n PERIOD
    local = (time_s - START + 50e-12) % PERIOD
    ref = VDD * np.clip(np.minimum(local, PERIOD / 2 + 100e-12 - local) / 100e-12, 0.0, 1.0)
    ref[time_s < START - 50e-12] = 0.0
    cycle = np.floor((time_s - START) / PERIOD)
    phases = []
    for k in range(16):
        shift = START + T_INJ + k * STEP + skew_s[k] + drift_s_per_cycle * cycle
        phases.append(swing * np.sin(2 * np.pi * (time_s - shift) / PERIOD))
    return time_s, ref, np.array(phases)


def figures(skew_s=None, offsets=None, drift_s_per_cycle=0.0):
    time_s, ref, phases = waves(skew_s, drift_s_per_cycle)
    delays, slopes = finephase.locked_delays(time_s, ref, phases, VDD, START, time_s[-1])
    offsets = np.zeros(16) if offsets is None else offsets
    return finephase.phase_figures(delays, slopes, offsets)


def test_even_phases_give_zero_dnl():
    result = figures()
    print("t_inj %.2f ps, dnl %.5f LSB" % (result["t_inj"] * 1e12, result["dnl_lsb"]))
    assert result["t_inj"] == pytest.approx(T_INJ, abs=0.2e-12)
    assert result["dnl_lsb"] < 0.002
    assert result["drift"] < 0.2e-12


def test_late_phase_gives_known_dnl_and_signs():
    skew = np.zeros(16)
    skew[5] = 25e-12
    result = figures(skew)
    print("steps around PH5: %s" % np.round(result["steps_lsb"][3:6], 4))
    assert result["dnl_lsb"] == pytest.approx(0.1, abs=0.003)
    assert result["steps_lsb"][4] == pytest.approx(0.1, abs=0.003)
    assert result["steps_lsb"][5] == pytest.approx(-0.1, abs=0.003)


def test_early_phase_reverses_the_signs():
    skew = np.zeros(16)
    skew[5] = -25e-12
    result = figures(skew)
    assert result["dnl_lsb"] == pytest.approx(0.1, abs=0.003)
    assert result["steps_lsb"][4] == pytest.approx(-0.1, abs=0.003)
    assert result["steps_lsb"][5] == pytest.approx(0.1, abs=0.003)


@pytest.mark.parametrize("order", [(50e-12, 10e-12), (10e-12, 50e-12)])
def test_worst_step_is_picked_in_either_order(order):
    skew = np.zeros(16)
    skew[3], skew[11] = order
    result = figures(skew)
    print("skews %s ps give dnl %.4f LSB" % (np.array(order) * 1e12, result["dnl_lsb"]))
    assert result["dnl_lsb"] == pytest.approx(0.2, abs=0.003)


def test_skew_of_ph0_has_its_sign():
    skew = np.zeros(16)
    skew[0] = -32e-12
    result = figures(skew)
    assert result["skew"][0] == pytest.approx(-30e-12, abs=0.3e-12)
    assert result["skew"][1] == pytest.approx(2e-12, abs=0.3e-12)


def test_sampler_offset_moves_its_decision():
    # a +30 mV offset on a 0.6 V swing at 4 ns delays the decision by offset / slope
    offsets = np.zeros(16)
    offsets[7] = 0.03
    slope = 0.6 * 2 * np.pi / PERIOD
    result = figures(offsets=offsets)
    expected = 0.03 / slope / STEP
    print("offset step %.4f LSB, expected %.4f" % (result["steps_lsb"][6], expected))
    assert result["steps_lsb"][6] == pytest.approx(expected, rel=0.02)
    assert result["steps_lsb"][7] == pytest.approx(-expected, rel=0.02)


def test_drifting_ring_gives_no_figure():
    with pytest.raises(SimulationError, match="drifts"):
        figures(drift_s_per_cycle=0.5e-12)


def test_small_drift_under_the_limit_passes():
    result = figures(drift_s_per_cycle=0.1e-12)
    assert result["drift"] < finephase.DRIFT_LIMIT


def test_slipping_ring_gives_no_figure():
    with pytest.raises(SimulationError):
        figures(drift_s_per_cycle=300e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        finephase.read_phases(tmp_path / "locked.txt", VDD)


def write(path, rows):
    time_s, ref, phases = waves()
    np.savetxt(path, np.column_stack([time_s, ref] + [c for p in phases for c in (time_s, p)])[:rows])
    return path


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "locked.txt", None)
    text = path.read_text()
    # cut the last line in half
    path.write_text(text[: len(text) - len(text.splitlines()[-1]) // 2 - 1])
    with pytest.raises(SimulationError):
        finephase.read_phases(path, VDD)


def test_truncated_file_fails_the_window(tmp_path):
    path = write(tmp_path / "locked.txt", 12000)
    time_s, ref, phases = finephase.read_phases(path, VDD)
    with pytest.raises(SimulationError):
        delays, slopes = finephase.locked_delays(time_s, ref, phases, VDD, START, START + (CYCLES + 1) * PERIOD)
