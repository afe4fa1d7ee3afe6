import numpy as np
import pytest


def write_clock(path, period_s, low_v, vdd=1.62, end_s=400e-9):
    time_s = np.arange(0, end_s, 10e-12)
    high = (time_s % period_s) < period_s / 2
    clock = np.where(high, vdd, low_v)
    np.savetxt(path, np.column_stack([time_s, clock]))


def test_replica_tail_gives_period_and_swing(tmp_path):
    from lock import replica_tail
    path = tmp_path / "replica.txt"
    write_clock(path, 4.004e-9, 0.0)
    period_ns, low_v = replica_tail(path, 1.62)
    assert period_ns == pytest.approx(4.004, abs=2e-3)
    assert low_v == pytest.approx(0.0)


def test_replica_tail_without_edges_gives_no_period(tmp_path):
    from lock import replica_tail
    path = tmp_path / "replica.txt"
    # A clock that dips only to 0.9 V never crosses half of 1.62 V
    write_clock(path, 4.0e-9, 0.9)
    period_ns, low_v = replica_tail(path, 1.62)
    assert period_ns is None
    assert low_v == pytest.approx(0.9)
