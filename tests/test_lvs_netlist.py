import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from lvs_netlist import strip_wire_estimates

TEXT = """* core
.subckt ramtof_ilo A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
CPH0 A VSS 5f
cinj B VSS 2f
.ends
"""


def test_only_ideal_capacitors_go():
    text, dropped = strip_wire_estimates(TEXT)
    assert dropped == ["CPH0", "cinj"]
    assert "XC1 A VSS" in text and "XM1 A B" in text and ".ends" in text


def test_source_without_the_core_fails():
    with pytest.raises(ValueError):
        strip_wire_estimates(TEXT.replace("ramtof_ilo", "nokit_core"))


def test_a_leaf_cell_is_named_by_its_caller():
    text, dropped = strip_wire_estimates(TEXT.replace("ramtof_ilo", "ramtof_ring_stage"), "ramtof_ring_stage")
    assert dropped == ["CPH0", "cinj"]
    with pytest.raises(ValueError):
        strip_wire_estimates(TEXT, "ramtof_ring_stage")
