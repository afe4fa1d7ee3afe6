"""Replica period and code checks at READY"""
import numpy as np
import pytest

from macro_netlist import CODE_WINDOW_LSB, check_codes, epoch_ns, read_events
from replica import period_after
from spicerun import SimulationError

VDD = 1.8


def square(period_s, cycles=40, step_s=2e-12):
    time_s = np.arange(0.0, cycles * period_s, step_s)
    return time_s, np.where((time_s % period_s) < period_s / 2, VDD, 0.0)


def test_period_of_a_known_clock():
    print("checking a 4.004 ns clock")
    time_s, clock = square(4.004e-9)
    assert period_after(time_s, clock, VDD, 10e-9) == pytest.approx(4.004e-9, rel=2e-5)
    time_s, clock = square(2.0e-9, cycles=80)
    assert period_after(time_s, clock, VDD, 10e-9) == pytest.approx(2.0e-9, rel=2e-5)


def test_period_needs_sixteen_cycles_after_the_start():
    time_s, clock = square(4e-9, cycles=20)
    with pytest.raises(SimulationError):
        period_after(time_s, clock, VDD, 30e-9)


def test_period_of_a_garbled_wave_fails():
    time_s, clock = square(4e-9)
    clock[100] = np.nan
    with pytest.raises(SimulationError):
        period_after(time_s, clock, VDD, 10e-9)
    with pytest.raises(SimulationError):
        period_after(time_s, clock[:-5], VDD, 10e-9)


def test_epoch_is_the_ref_edge_before_ready():
    assert epoch_ns(2.3) == pytest.approx(2.0)
    assert epoch_ns(273.9) == pytest.approx(270.0)
    assert epoch_ns(274.1) == pytest.approx(274.0)


def events_for(offset_lsb, epoch=270.0, stops=(300.0, 324.3125)):
    captures = [s + 0.8 for s in stops]
    codes = [[c + 12.0, int(np.floor((s - epoch) / 0.25 + offset_lsb)), 0] for s, c in zip(stops, captures)]
    return codes, captures, list(stops)


def test_codes_of_a_correct_lock_pass():
    print("checking codes 1 LSB from their intervals")
    codes, captures, stops = events_for(1.2)
    rows, wrong = check_codes(codes, captures, stops, 270.0)
    assert wrong == 0
    assert len(rows) == 2
    assert rows[0][2] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("offset", [9.2, -6.8])
def test_codes_of_a_wrong_lock_fail(offset):
    print("checking codes %+.1f LSB from their intervals" % offset)
    codes, captures, stops = events_for(offset)
    assert check_codes(codes, captures, stops, 270.0)[1] == 2


def test_window_lies_between_a_correct_and_a_wrong_lock():
    assert 2.0 < CODE_WINDOW_LSB < 6.0


def test_code_without_a_capture_fails():
    codes, _, stops = events_for(1.2)
    assert check_codes(codes, [], stops, 270.0)[1] == 2


def test_event_log_with_fast_lines(tmp_path):
    path = tmp_path / "ctrl_events.txt"
    path.write_text("state 374 0\nfast 90127 1\nfast 900500 0\n")
    events = read_events(path)
    assert events["fast"] == [[90.127, 1], [900.5, 0]]
    path.write_text("fast 90127 high\n")
    with pytest.raises(SimulationError):
        read_events(path)
