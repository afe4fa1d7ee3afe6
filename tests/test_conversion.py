import math
from pathlib import Path

import numpy as np
import pytest

import macro
from macro_netlist import lock_phase_ok, read_events
from spicerun import SimulationError, crossings, read_wrdata

EPOCH_NS = 174.0


def ideal_events(offset_lsb=3.4, errors=None, drop=()):
    """Logic events of an ideal converter with a given offset; errors adds LSB to chosen stops."""
    errors = errors or {}
    events = {"state": [[EPOCH_NS + 0.05, macro.STATE_CONVERT]], "count_a": [], "count_b": [],
              "stop": [], "capture": [], "code": []}
    for k in range(200, 400):
        events["count_a"].append([2.0 + 1.0 + 4.0 * k, k])
        events["count_b"].append([2.0 + 3.0 + 4.0 * k, k])
    for index, stop in enumerate(macro.nominal_stops(EPOCH_NS)):
        if index in drop:
            continue
        code = math.floor((stop - EPOCH_NS) / 0.25 + offset_lsb) + errors.get(index, 0)
        events["stop"].append([stop + 0.6])
        events["capture"].append([stop + 1.5])
        events["code"].append([stop + 10.0, code % 8192, code % 16])
    return events


def test_ideal_sweep_gives_quantisation_error_only():
    figures = macro.conversion_figures(ideal_events(), macro.nominal_stops(EPOCH_NS))
    assert figures["error_lsb"] == pytest.approx(0.25, abs=0.02)
    # Half-LSB steps sample two phases of each step, so the offset is known to a quarter LSB
    assert figures["offset_lsb"] == pytest.approx(3.4, abs=0.26)
    shifted = macro.conversion_figures(ideal_events(offset_lsb=5.4), macro.nominal_stops(EPOCH_NS))
    assert shifted["offset_lsb"] - figures["offset_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert figures["missing_codes"] == 0
    assert figures["lost_stops"] == 0


def test_coarse_slip_shows_as_sixteen_lsb():
    figures = macro.conversion_figures(ideal_events(errors={17: 16}), macro.nominal_stops(EPOCH_NS))
    assert figures["error_lsb"] > 15.0
    low = macro.conversion_figures(ideal_events(errors={40: -16}), macro.nominal_stops(EPOCH_NS))
    assert low["error_lsb"] > 15.0


def test_lost_stop_counts_as_missing():
    figures = macro.conversion_figures(ideal_events(drop=(5,)), macro.nominal_stops(EPOCH_NS))
    assert figures["lost_stops"] == 1
    assert figures["missing_codes"] >= 1


def test_capture_margin_is_nearest_change_of_selected_counter():
    events = ideal_events()
    figures = macro.conversion_figures(events, macro.nominal_stops(EPOCH_NS))
    assert 0.0 < figures["capture_margin_ns"] < 2.0
    # Move counter B's changes onto the ends of the stop pulses, where the counts are captured: the
    # margin must collapse
    for end in events["capture"]:
        events["count_b"].append([end[0] + 0.01, 0])
        events["count_a"].append([end[0] - 0.02, 0])
    squeezed = macro.conversion_figures(events, macro.nominal_stops(EPOCH_NS))
    assert squeezed["capture_margin_ns"] == pytest.approx(0.01, abs=1e-6)


def test_no_ready_fails():
    events = ideal_events()
    events["state"] = []
    with pytest.raises(SimulationError):
        macro.conversion_figures(events, macro.nominal_stops(EPOCH_NS))


def test_event_log_garbled_line_fails(tmp_path):
    log = tmp_path / "ctrl_events.txt"
    log.write_text("state 1000 4\ncode 2000 17 1\nstop twelve\n")
    with pytest.raises(SimulationError):
        read_events(log)
    log.write_text("state 1000 4\nvalid 2000 17\n")
    with pytest.raises(SimulationError):
        read_events(log)
    with pytest.raises(SimulationError):
        read_events(tmp_path / "missing.txt")


def test_event_log_times_in_ns(tmp_path):
    log = tmp_path / "ctrl_events.txt"
    log.write_text("state 174050 4\ncode 250125 1234 2\n")
    events = read_events(log)
    assert events["state"][0] == [174.05, 4]
    assert events["code"][0] == [250.125, 1234, 2]


def test_crossings_find_rising_and_falling():
    time_s = np.linspace(0, 4e-9, 4001)
    wave = np.sin(2 * np.pi * 250e6 * time_s + 0.3)
    rising = crossings(time_s, wave, 0.0, rising=True)
    falling = crossings(time_s, wave, 0.0, rising=False)
    expected_rise = (2 * np.pi - 0.3) / (2 * np.pi * 250e6)
    expected_fall = (np.pi - 0.3) / (2 * np.pi * 250e6)
    assert rising[0] == pytest.approx(expected_rise, abs=1e-13)
    assert falling[0] == pytest.approx(expected_fall, abs=1e-13)


def write_phase_file(path, crossing_s, rising):
    """Injection pulses of 0.2 ns from 0.1 ns after each REF edge, and PH0-PH8 crossing at crossing_s."""
    time_s = np.linspace(0, 40e-9, 40001)
    inj = np.where(((time_s - 0.1e-9) % 4e-9) < 0.2e-9, 1.8, 0.0)
    sign = 1.0 if rising else -1.0
    diff = sign * np.sin(2 * np.pi * 250e6 * (time_s - crossing_s))
    np.savetxt(path, np.column_stack([time_s, diff, time_s, inj]))


@pytest.mark.parametrize("crossing_s", [0.15e-9, -0.3e-9, 0.6e-9])
def test_lock_phase_in_both_orders(tmp_path, crossing_s):
    good = tmp_path / "good.txt"
    bad = tmp_path / "bad.txt"
    write_phase_file(good, crossing_s, rising=True)
    write_phase_file(bad, crossing_s, rising=False)
    assert lock_phase_ok(good, 1.8) == 1
    assert lock_phase_ok(bad, 1.8) == 0


def test_truncated_waveform_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 0.1 0\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, ["diff", "inj"])
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "none.txt", ["diff"])


def write_stop_wave(path, edges_ns, vdd=1.8):
    """A wrdata file of STOP with 100 ps edges at the given 50% crossings."""
    rows = [(0.0, 0.0)]
    for edge in edges_ns:
        rows += [((edge - 0.05) * 1e-9, 0.0), ((edge + 0.05) * 1e-9, vdd),
                 ((edge + 3.95) * 1e-9, vdd), ((edge + 4.05) * 1e-9, 0.0)]
    path.write_text("".join("%.6e %.6e\n" % row for row in rows))


def test_applied_stops_read_at_the_pin(tmp_path):
    wave = tmp_path / "stops.txt"
    edges = macro.nominal_stops(EPOCH_NS)
    early = [EPOCH_NS - 40.0 + k * macro.STOP_STEP_NS for k in range(3)]
    write_stop_wave(wave, early + edges)
    read = macro.applied_stops(wave, 0.9, EPOCH_NS)
    assert np.allclose(read, edges, atol=1e-6)
    # A sweep cut short, or no file, gives no figure
    write_stop_wave(wave, early + edges[:-1])
    with pytest.raises(SimulationError):
        macro.applied_stops(wave, 0.9, EPOCH_NS)
    with pytest.raises(SimulationError):
        macro.applied_stops(tmp_path / "missing.txt", 0.9, EPOCH_NS)


def test_supply_power_averages_over_the_sweep(tmp_path):
    path = tmp_path / "supply.txt"
    time_s = np.linspace(0, 100e-9, 1001)
    current = np.where(time_s < 50e-9, -1e-3, -2e-3)
    path.write_text("".join("%.6e %.6e\n" % row for row in zip(time_s, current)))
    assert macro.supply_uw(path, [60.0, 90.0], 1.8) == pytest.approx(3600.0, rel=1e-6)
    assert macro.supply_uw(path, [10.0, 40.0], 1.8) == pytest.approx(1800.0, rel=1e-6)
    with pytest.raises(SimulationError):
        macro.supply_uw(path, [200.0, 300.0], 1.8)
