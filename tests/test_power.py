from pathlib import Path

import pytest

from power import sta_total_uw
from spicerun import SimulationError

REPORT = (Path(__file__).parent / "cases" / "sta_power.txt").read_text()


def test_total_is_read_in_microwatts():
    assert sta_total_uw(REPORT) == pytest.approx(1000.0)
    doubled = REPORT.replace("1.00e-03 100.0%", "2.00e-03 100.0%")
    assert sta_total_uw(doubled) == pytest.approx(2000.0)


def test_activity_not_from_the_run_fails():
    guessed = REPORT.replace("vcd          1666", "vcd            44").replace("unannotated     0", "unannotated  1622")
    with pytest.raises(SimulationError):
        sta_total_uw(guessed)


def test_garbled_or_failed_report_fails():
    with pytest.raises(SimulationError):
        sta_total_uw(REPORT.replace("Total   ", "Totl   "))
    with pytest.raises(SimulationError):
        sta_total_uw(REPORT, returncode=1)
