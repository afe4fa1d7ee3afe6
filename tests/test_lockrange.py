import numpy as np
import pytest

import lockrange
from spicerun import SimulationError

VDD = 1.8


def waves(direction, delay_s, slip_from=None, slip_ps_per_cycle=0.0, run_at=None):
    """REF from the stepping source and PH0 - PH8 rising delay_s after each REF edge.

    From step slip_from on, PH0 moves slip_ps_per_cycle further every cycle.
    """
    edges, periods = lockrange.ref_edges(direction)
    time_s = np.arange(0, edges[-1] + 0.5e-9, 2e-12)
    index = np.clip(np.searchsorted(edges, time_s, side="right") - 1, 0, len(periods) - 1)
    local = time_s - edges[index]
    period = periods[index]
    ref = VDD * np.clip(np.minimum(local + 50e-12, period / 2 + 50e-12 - local) / 100e-12, 0.0, 1.0)
    ref[time_s < edges[0] - 50e-12] = 0.0
    shift = np.full(len(time_s), delay_s)
    if slip_from is not None:
        first = lockrange.HOLD_CYCLES + (slip_from - 1) * lockrange.STEP_CYCLES
        cycles = np.maximum(index - first, 0)
        shift = shift + cycles * slip_ps_per_cycle * 1e-12
    phase = np.sin(2 * np.pi * (local - shift) / period)
    run = np.where(time_s > (run_at if run_at is not None else edges[0] + 0.6e-9), VDD, 0.0)
    return {"time": time_s, "ref": ref, "ph": phase, "run": run}


def test_locked_ring_holds_every_step():
    results = lockrange.held_steps(waves(-1, 0.15e-9), VDD, -1)
    print("spread and phase per step: %s" % [(round(s, 2), round(p, 1)) for s, p in results])
    assert len(results) == lockrange.STEPS + 1
    assert all(spread < lockrange.LIMIT_PS for spread, _ in results)
    assert results[0][1] == pytest.approx(150.0, abs=3.0)
    assert lockrange.range_held(results) == pytest.approx(lockrange.STEPS * lockrange.STEP_PCT)


def test_phase_before_ref_is_negative():
    results = lockrange.held_steps(waves(1, -0.3e-9), VDD, 1)
    assert results[3][1] == pytest.approx(-300.0, abs=3.0)


def test_wrong_polarity_holds_nothing():
    results = lockrange.held_steps(waves(-1, -2.0e-9 + 0.03e-9), VDD, -1)
    print("phase at 0%%: %.1f ps" % results[0][1])
    assert abs(results[0][1]) > lockrange.PHASE_LIMIT_PS
    assert lockrange.range_held(results) == 0.0


@pytest.mark.parametrize("direction, slip_from, expected", [(-1, 7, 3.0), (1, 5, 2.0), (-1, 2, 0.5)])
def test_first_slip_sets_the_range(direction, slip_from, expected):
    ring = waves(direction, 0.1e-9, slip_from=slip_from, slip_ps_per_cycle=60.0)
    results = lockrange.held_steps(ring, VDD, direction)
    held = lockrange.range_held(results)
    print("slip from step %d: range %.1f%%" % (slip_from, held))
    assert held == pytest.approx(expected)


def test_range_stops_at_the_first_failed_step():
    good = (0.5, 100.0)
    results = [good] * 4 + [(80.0, 100.0)] + [good] * 4
    assert lockrange.range_held(results) == pytest.approx(1.5)
    results = [good] * 4 + [(0.5, -2100.0)] + [good] * 4
    assert lockrange.range_held(results) == pytest.approx(1.5)


def test_release_delay_after_ref():
    ring = waves(-1, 0.1e-9, run_at=lockrange.REF_START + 0.7e-9)
    assert lockrange.release_delay(ring, VDD) == pytest.approx(700.0, abs=5.0)


def test_truncated_run_fails():
    ring = waves(-1, 0.1e-9)
    cut = len(ring["time"]) // 2
    short = {name: wave[:cut] for name, wave in ring.items()}
    with pytest.raises(SimulationError):
        lockrange.held_steps(short, VDD, -1)


def test_ring_that_never_starts_fails():
    ring = waves(-1, 0.1e-9)
    ring["run"] = np.zeros_like(ring["run"])
    with pytest.raises(SimulationError):
        lockrange.release_delay(ring, VDD)
