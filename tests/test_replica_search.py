import pytest

import replica
from spicerun import SimulationError, deck, run
from test_ringsearch import environment


def slow_ring(too_slow_below, lock_at):
    """Replica periods of a ring that gives no measurable period below too_slow_below and 4 ns at lock_at."""
    calls = []

    def period(env, vctrl, name, max_step=replica.MAX_STEP, slow_ok=False):
        calls.append((round(vctrl, 4), slow_ok))
        if vctrl < too_slow_below:
            if slow_ok:
                return None
            raise SimulationError("replica did not oscillate")
        return 1 / (0.25 + 0.5 * (vctrl - lock_at))
    return period, calls


def test_search_moves_its_start_above_a_ring_too_slow_to_measure(monkeypatch, tmp_path):
    period, calls = slow_ring(0.95, 1.03)
    monkeypatch.setattr(replica, "replica_period_ns", period)
    vctrl = replica.locked_vctrl(environment(tmp_path))
    assert vctrl == pytest.approx(1.03, abs=2e-3)
    assert calls[:3] == [(0.8, True), (0.9, True), (1.0, True)]
    assert all(not slow_ok for _, slow_ok in calls[3:])


def test_search_fails_when_no_start_gives_a_period(monkeypatch, tmp_path):
    period, _ = slow_ring(2.0, 1.03)
    monkeypatch.setattr(replica, "replica_period_ns", period)
    with pytest.raises(SimulationError, match="too slow"):
        replica.locked_vctrl(environment(tmp_path))


def test_only_tolerated_errors_leave_a_run_standing(tmp_path):
    env = environment(tmp_path)
    body = "\n".join(["v1 a 0 sin(0 1 1e9)", "r1 a 0 1k", ".tran 10p 2n", ".control", "run",
                      "meas tran last when v(a)=0.5 rise=11", ".endc"])
    text = deck(env, "* measure out of its window", body)
    with pytest.raises(SimulationError):
        run(env, "strict", text, log=False)
    figures = run(env, "tolerant", text, log=False, tolerate=replica.TOO_SLOW)
    assert "last" not in figures
