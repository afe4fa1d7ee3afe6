import pytest

from spicerun import SimulationError


def test_window_power_takes_base_after_ready_and_one_stop():
    import numpy as np
    from power import window_power
    time_s = np.arange(0, 400e-9, 10e-12)
    current = np.full_like(time_s, -1e-3)
    ready_ns = 150.0
    stop_at = 260e-9
    # One stop draws 0.5 mA more for 10 ns after its edge: 5 pC
    current[(time_s >= stop_at) & (time_s < stop_at + 10e-9)] -= 0.5e-3
    stop = np.where((time_s >= stop_at) & (time_s < stop_at + 4e-9), 1.8, 0.0)
    waves = {"time": time_s, "current": current, "stop": stop}
    base_uw, stop_fc = window_power(waves, ready_ns, 1.8)
    assert base_uw == pytest.approx(1800.0, rel=1e-3)
    assert stop_fc == pytest.approx(5000.0, rel=2e-2)
    with pytest.raises(SimulationError):
        window_power(dict(waves, stop=np.zeros_like(stop)), ready_ns, 1.8)
    with pytest.raises(SimulationError):
        window_power(waves, 200.0, 1.8)
