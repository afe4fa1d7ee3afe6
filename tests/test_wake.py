import math

import pytest

import wake
from spicerun import SimulationError

READY_NS = 180.0


def converter(capture_extra=(), skip=()):
    """Events of a converter that takes every armed STOP edge, 12 ns dead time."""
    edges, _ = wake.stop_schedule()
    events = {"state": [[READY_NS, wake.STATE_CONVERT]], "count_a": [], "count_b": [], "stop": [], "code": [], "fast": []}
    armed_at = 0.0
    for edge in edges:
        if edge < READY_NS or edge < armed_at or edge in skip:
            continue
        capture = edge + 0.7
        events["stop"].append([capture])
        code = math.floor(edge / 0.25 + 7.3)
        events["code"].append([capture + 10.0, code, code % 16])
        armed_at = capture + 12.0
    for extra in capture_extra:
        events["stop"].append([extra])
    events["stop"].sort()
    return events


def figures(capsys):
    printed = capsys.readouterr().out
    values = {}
    for line in printed.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def test_clean_wake_has_no_errors(capsys):
    wake.evaluate(converter(), wake.stop_schedule()[0])
    values = figures(capsys)
    assert values["bad_input_errors"] == 0
    assert values["ready_ns"] == pytest.approx(READY_NS - wake.PD_RELEASE_NS)
    assert values["first_code_ns"] > values["ready_ns"]
    assert values["code_spread_lsb"] < 1.0


def test_second_capture_in_long_stop_is_an_error(capsys):
    wake.evaluate(converter(capture_extra=[wake.LONG_STOP_NS + 15.0]), wake.stop_schedule()[0])
    assert figures(capsys)["bad_input_errors"] >= 1


def test_capture_inside_dead_time_is_an_error(capsys):
    wake.evaluate(converter(capture_extra=[wake.DEAD_PAIR_NS[1] + 0.7]), wake.stop_schedule()[0])
    assert figures(capsys)["bad_input_errors"] >= 1


def test_no_ready_fails():
    events = converter()
    events["state"] = []
    with pytest.raises(SimulationError):
        wake.evaluate(events, wake.stop_schedule()[0])


def test_capture_while_powered_down_is_not_an_error(capsys):
    wake.evaluate(converter(capture_extra=[0.3]), wake.stop_schedule()[0])
    assert figures(capsys)["bad_input_errors"] == 0


def test_capture_after_release_without_stop_is_an_error(capsys):
    wake.evaluate(converter(capture_extra=[wake.PD_RELEASE_NS + 20.0]), wake.stop_schedule()[0])
    assert figures(capsys)["bad_input_errors"] >= 1


def test_invalid_wake_prints_no_wake_figures(capsys):
    wake.evaluate(converter(), wake.stop_schedule()[0], valid=False)
    values = figures(capsys)
    assert "first_code_ns" not in values and "ready_ns" not in values
    assert values["bad_input_errors"] == 0


def test_gap_holds_no_ref_edge():
    print("checking the REF gap of the second wake")
    edges = wake.gap_edges()
    assert not [t for t in edges if wake.GAP_START_NS <= t < wake.GAP_START_NS + wake.GAP_NS]
    assert min(t for t in edges if t >= wake.GAP_START_NS) - max(t for t in edges if t < wake.GAP_START_NS) == pytest.approx(wake.GAP_NS + 4.0, abs=4.0)
