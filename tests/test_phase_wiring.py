import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import phase_wiring  # noqa: E402


def write_netlist(path):
    path.write_text(
        "* test\n.subckt ramtof_ilo PH0 PH8 VSS\n"
        "X0 PH0 PH8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "Cw0 PH0 PH8 1.5e-15\n"
        "Cw1 PH0 VSS 2.25e-15\n"
        "C2 PH8 VSS 500a\n"
        ".ends\n")
    return path


def test_coupling_counts_on_both_nets(tmp_path):
    totals = phase_wiring.wiring(write_netlist(tmp_path / "core.spice"))
    assert totals["PH0"] == pytest.approx(3.75)
    assert totals["PH8"] == pytest.approx(2.0)


def test_coupling_to_one_net(tmp_path):
    path = write_netlist(tmp_path / "core.spice")
    assert phase_wiring.couplings(path, "PH8") == pytest.approx({"PH0": 1.5, "VSS": 0.5})


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("* test\n.subckt ramtof_ilo A\n.ends\n")
    with pytest.raises(ValueError, match="no capacitors"):
        phase_wiring.wiring(path)


def test_spice_suffixes():
    assert phase_wiring.farads("1.5e-15") == pytest.approx(1.5e-15)
    assert phase_wiring.farads("500a") == pytest.approx(5e-16)
    assert phase_wiring.farads("2fF") == pytest.approx(2e-15)
